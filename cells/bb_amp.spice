.subckt bb_amp inp inn outp outn fbp fbn vcm ibias hold vdd vss

* GAIN NETWORK
* Unit groups are one instance with m and mult both at the count: m scales the value, and mult,
* which the MIM of the models we simulate declares, scales the mismatch term, so the group keeps its own sigma.
xcina inp ga sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=14 mult=14
xcinb inn gb sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=14 mult=14
* A small fifteenth part, 0.22 unit, sets C_in/C_f to 14.22, so that the closed-loop gain
* at code 15 sits near 14 after the 1.5 to 3% that the finite loop gain takes there.
xcina15 inp ga sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinb15 inn gb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfa fbp ga sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcfb fbn gb sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
* 2 MOhm across each C_f, corner near 86 kHz. At ss, 1.71 V, -40 C with low passives 3 MOhm
* brought the inputs back from vdd so late that the R_FI loop burst as the input pairs turned on.
xrfa fbp ga vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrfb fbn gb vss sky130_fd_pr__res_high_po w=0.35 l=2000

* INPUT HOLD
* While hold is high each input is tied to its feedback pin, so the loop stays closed and the inputs move toward the
* outputs' common mode, which the CMFB holds at vcm. bias_gen's vcm, about 75 kOhm, could not take 4 x 13 pF from vdd.
* W 1 L 1, about 7 kOhm at tt. With W 0.42 the drawn amplifier's inputs were still near 1.2 V at the release
* at ss_cold, and the R_FI loop burst as the pairs turned on (5.2 us); wider switches lengthen the hot starts.
xholda ga hold fbp vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdb gb hold fbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xpbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* INPUT STAGE
* folded cascode, since a telescopic cascode does not fit between the tail (0.74 to 1.06 V) and the first-stage output near 0.6 V
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xina fa ga tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xinb fb gb tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* fold sinks set the first-stage common mode through the resistive sense at cm1
* 500 kOhm sense, light beside the 35 to 55 kOhm that the cascodes and loads leave on each side
xsinka fa cm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xsinkb fb cm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xncasa d1 vbn fa vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xncasb d2 vbn fb vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xtopa d1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xtopb d2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrcma d1 cm1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrcmb d2 cm1 vss sky130_fd_pr__res_high_po w=0.35 l=500
* 0.1 pF across each sense resistor keeps the local common-mode loop from ringing near 20 MHz
xccma d1 cm1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xccmb d2 cm1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* cascode gate, fold nodes near 0.3 V
xbnsrc vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* Both output devices are AC-coupled from the first stage and DC-biased from mirrors of ibias,
* so the second stage conducts whether or not the input pair does. The NMOS drivers also take
* a fifth of the first-stage output at DC, which closes the differential DC loop.
xdrvn outn gdn vss vss sky130_fd_pr__nfet_01v8_lvt w=125 l=0.3 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
xdrvp outp gdp vss vss sky130_fd_pr__nfet_01v8_lvt w=125 l=0.3 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
xsrcn outn pgn vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xsrcp outp pgp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* NMOS bias, ratio 25 to the drivers
xnbsrc nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 MOhm and 2 pF, corner near 40 kHz; 2 pF passes about 0.8 of the first stage past the driver's gate
xrdrvn nbias gdn vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrdrvp nbias gdp vss sky130_fd_pr__res_high_po w=0.35 l=2000
xcdrvn d1 gdn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 mult=2
xcdrvp d2 gdp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 mult=2
* DIFFERENTIAL DC PATH
* 8 MOhm from the first stage in a divider with the 2 MOhm mirror bias. Without it the driver
* and source mismatch sets an open-loop output offset that drives the first stage to its limit.
* Eight legs, so that the poly's own capacitance does not all land on the first-stage output.
xrdcn1 d1 dcn1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn2 dcn1 dcn2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn3 dcn2 dcn3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn4 dcn3 dcn4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn5 dcn4 dcn5 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn6 dcn5 dcn6 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn7 dcn6 dcn7 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcn8 dcn7 gdn vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp1 d2 dcp1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp2 dcp1 dcp2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp3 dcp2 dcp3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp4 dcp3 dcp4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp5 dcp4 dcp5 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp6 dcp5 dcp6 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp7 dcp6 dcp7 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrdcp8 dcp7 gdp vss sky130_fd_pr__res_high_po w=0.35 l=1000
* class AB on the PMOS side, 1 MOhm and 3 pF
xrabn ibias pgn vss sky130_fd_pr__res_high_po w=0.35 l=1000
xrabp ibias pgp vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcabn d1 pgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=3 mult=3
xcabp d2 pgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=3 mult=3

* MILLER COMPENSATION
* 0.24 pF keeps 50 deg with mismatch at ss, 1.71 V, -40 C, low passives with the drawn amplifier
* and the 0.29 pF R_FI leads (0.22 pF: 49.8 deg)
* 4 kOhm in series, zero near 200 MHz; 3 and 5 kOhm both give less margin there
xrza d1 za vss sky130_fd_pr__res_high_po w=1.41 l=16
xrzb d2 zb vss sky130_fd_pr__res_high_po w=1.41 l=16
xcca za outn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; 0.24 pF
xccb zb outp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* COMMON-MODE FEEDBACK
* sense at the feedback pins, so the probe bench sees the whole loop
xrsa fbp cms vss sky130_fd_pr__res_high_po w=0.35 l=50
xrsb fbn cms vss sky130_fd_pr__res_high_po w=0.35 l=50
xcsa fbp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb fbn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmtail cmt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcmsense cmd cms cmt cmt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcmref cmfb vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* a low overdrive keeps the sense pair saturated with the outputs near vdd/4 at ff_hot
xcmdiode cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcmmirror cmfb cmd vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 3.3 kOhm and 2.4 pF, zero near 20 MHz for the common-mode loop at code 0
xrcmc cmfb cmz vss sky130_fd_pr__res_high_po w=1.41 l=13.1
xccmc cmz vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 m=2 mult=2
* The sinks carry about a fifth of the output current. They pull the outputs down from vdd
* without the input pair, and leave enough range for the common-mode drift of the first stage.
xsinkn outn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsinkp outp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends
