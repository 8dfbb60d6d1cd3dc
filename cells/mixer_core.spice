.include lo_buffer.spice
.include switch_quad.spice

.subckt mixer_core rf lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd vss
* LO CHANNELS
* each nand_out feeds both neighbours
xlo0 lo0 ring3 ring1 ring0 g0 vdd vss lo_buffer
xlo1 lo1 ring0 ring2 ring1 g1 vdd vss lo_buffer
xlo2 lo2 ring1 ring3 ring2 g2 vdd vss lo_buffer
xlo3 lo3 ring2 ring0 ring3 g3 vdd vss lo_buffer

* SWITCH QUAD
xsw rf g0 g1 g2 g3 n0 n1 n2 n3 vss switch_quad
.ends
