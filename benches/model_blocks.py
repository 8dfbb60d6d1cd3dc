import json
import re
import sys

import numpy as np

import deck
import if_project
import receiver

sys.path.insert(0, str(deck.ROOT / "model"))
import fit  # noqa: E402
import model_run  # noqa: E402

ROOT = deck.ROOT
NODE_DRIVE_OHM = 240  # 4 (R_sw + R_S) of the node equation, as in the amp_loop bench
CHECK_OFFSET = 2e6  # the amplifier is also read this far either side of the code's IF
CORE_FREQ = 1e9
PROFILE_STEP_V = 10e-3
PROFILE_PERIODS = 6
PROFILE_BINS = 64  # the model's steps an LO period


def _deck(folder, name, env, body):
    lines = [
        *deck.preamble(f"robin_quad model block run, {name}", env),
        "",
        *body,
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    text, cpu = deck.run_ngspice(path, folder / f"{name}.log")
    return text, cpu


def _echoed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise deck.BenchError(f"model block runs: {name} not printed")
    return float(found[-1])


def switch_resistance(folder, env):
    """The switch bench's deck (benches/switch.sp) at this corner."""
    body = (ROOT / "benches" / "switch.sp").read_text().split("\n")[1:]
    body = [line for line in body if not re.match(r"(?i)^\.end\s*$", line)]
    text, cpu = _deck(folder, "switch", env, body)
    return _echoed(text, "rsw_ohm"), cpu


def bank_admittances(folder, env, trim_code):
    """Both banks alone at each IF code and the trim code, both ends at vdd/4, by .ac at the code's IF.

    The node end carries 1 V AC and the far end is held; the current that arrives at the far end is
    the bank's series admittance, G + j w C. What the bank holds to ground at its node end is part of
    the node's capacitance, which the fit closes from the in-place run.
    """
    vdd = env["vdd"]
    mid = vdd / 4
    body = [
        "* BANKS",
        f"vnode_fi node_fi 0 dc {mid} ac 1",
        f"vout_fi out_fi 0 {mid}",
        f"vnode_fr node_fr 0 dc {mid} ac 1",
        f"vout_fr out_fr 0 {mid}",
        *[f"vc{bit} c{bit} 0 0" for bit in range(4)],
        *[f"vcb{bit} cb{bit} 0 {vdd}" for bit in range(4)],
        "xfi node_fi out_fi c0 c1 c2 c3 0 rfi_bank",
        *[f"vt{bit} t{bit} 0 {vdd if trim_code >> bit & 1 else 0}" for bit in range(5)],
        "xfr node_fr out_fr cb0 cb1 cb2 cb3 t0 t1 t2 t3 t4 0 rfr_bank",
        ".control",
    ]
    for code in range(16):
        freq = receiver.if_of(code)
        body += [f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
        body += [f"alter vcb{bit} dc={0 if code >> bit & 1 else vdd}" for bit in range(4)]
        body += [
            "op",
            f"ac lin 1 {freq:.6e} {freq:.6e}",
            # i(vout) flows into the held source's + terminal, which is the current through the bank
            "let yfi = i(vout_fi)",
            "let yfr = i(vout_fr)",
            f"let cfi = imag(yfi)/(2*pi*{freq:.6e})",
            f"let cfr = imag(yfr)/(2*pi*{freq:.6e})",
            "let gfi = real(yfi)",
            "let gfr = real(yfr)",
            f"echo g_fi_{code} = $&gfi",
            f"echo g_fr_{code} = $&gfr",
            f"echo c_fi_{code} = $&cfi",
            f"echo c_fr_{code} = $&cfr",
        ]
    body += ["rusage time", ".endc"]
    text, cpu = _deck(folder, "banks", env, body)
    banks = {name: {code: _echoed(text, f"{name}_{code}") for code in range(16)}
             for name in ("g_fi", "g_fr", "c_fi", "c_fr")}
    return banks, cpu


def core_capacitance(folder, env):
    """rf_in and node capacitance of the extracted core with every switch off, at 1 GHz."""
    vdd = env["vdd"]
    body = [
        "* SUPPLY AND LO",
        f"vdd vdd 0 {vdd}",
        *[f"vlo{k} lo{k} 0 0" for k in range(4)],
        "",
        "* RF AND NODES",
        f"vrf rf 0 dc {vdd / 4} ac 0",
        *[f"vn{k} n{k} 0 dc {vdd / 4} ac 0" for k in range(4)],
        "xcore rf lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd 0 mixer_core",
        ".control",
        "alter vrf acmag=1",
        f"ac lin 1 {CORE_FREQ} {CORE_FREQ}",
        f"let c_rf = imag(-i(vrf))/(2*pi*{CORE_FREQ})",
        "let g_rf = real(-i(vrf))",
        "echo c_rf = $&c_rf",
        "echo g_rf = $&g_rf",
        "alter vrf acmag=0",
        "alter vn0 acmag=1",
        f"ac lin 1 {CORE_FREQ} {CORE_FREQ}",
        f"let c_node = imag(-i(vn0))/(2*pi*{CORE_FREQ})",
        "echo c_node = $&c_node",
        "rusage time",
        ".endc",
    ]
    text, cpu = _deck(folder, "core", env, body)
    c_rf, g_rf, c_node = (_echoed(text, name) for name in ("c_rf", "g_rf", "c_node"))
    # an off switch leaves rf_in almost purely capacitive; 10 kOhm would mean one conducts
    if abs(g_rf) > 1e-4:
        raise deck.BenchError(f"core capacitance: rf_in conductance {g_rf:.3e} S, a switch conducts")
    return c_rf, c_node, cpu


def switch_profile(folder, env, lo_freq):
    """Conductance of each switch of the extracted core against the time within an LO period.

    The LO phases come from the receiver benches' sources. rf_in is held 10 mV above and then
    below the nodes, and the difference of the node currents over 20 mV is the conductance, free
    of the charge that the gate edges inject. Returns PROFILE_BINS bin averages a switch (S).
    """
    vdd = env["vdd"]
    period = 1 / lo_freq
    stop = PROFILE_PERIODS * period
    body = [
        "* SUPPLY",
        f"vdd vdd 0 {vdd}",
        "",
        "* LO PHASES",
        *deck.lo_sources(lo_freq, vdd),
        "",
        "* RF AND NODES",
        f"vrf rf 0 {vdd / 4 + PROFILE_STEP_V}",
        *[f"vn{k} n{k} 0 {vdd / 4}" for k in range(4)],
        "xcore rf lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd 0 mixer_core",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save i(vn0) i(vn1) i(vn2) i(vn3)",
        f"tran 0.5p {stop:.6e} 0 1p",
        "wrdata profile_up.txt i(vn0) i(vn1) i(vn2) i(vn3)",
        f"alter vrf dc={vdd / 4 - PROFILE_STEP_V}",
        f"tran 0.5p {stop:.6e} 0 1p",
        "wrdata profile_down.txt i(vn0) i(vn1) i(vn2) i(vn3)",
        "rusage time",
        ".endc",
    ]
    _, cpu = _deck(folder, "profile", env, body)
    names = [f"i(vn{k})" for k in range(4)]
    up = if_project.read_wrdata(folder / "profile_up.txt", names)
    down = if_project.read_wrdata(folder / "profile_down.txt", names)
    # the last whole period, on a fine even grid, averaged a bin
    fine = np.linspace(stop - period, stop, PROFILE_BINS * 64, endpoint=False)
    profile = []
    for name in names:
        # i(vn) flows into the source's + terminal, which is the current out of the switch into the node
        current = np.interp(fine, up["time"], up[name]) - np.interp(fine, down["time"], down[name])
        conductance = current / (2 * PROFILE_STEP_V)
        profile.append([float(value) for value in conductance.reshape(PROFILE_BINS, -1).mean(axis=1)])
    return profile, cpu


def amplifier_in_place(folder, env, trim_code):
    """Baseband in place at the trim code, nodes driven through 240 ohm with a positive-rotating x.

    At each IF code, at the IF and CHECK_OFFSET either side: node voltages and outputs, written
    for the fit. Source k carries 0.5 exp(j k 90 deg) with signs that make x = (v0 - v2) - j(v1 - v3)
    rotate positively: a0 = 0.5, a1 = 0.5j, a2 = -0.5, a3 = -0.5j.
    """
    vdd = env["vdd"]
    phase = {0: 0, 1: 90, 2: 180, 3: 270}
    body = [
        "* SUPPLY",
        f"vsup vdd 0 {vdd}",
        "",
        "* NODE DRIVE",
        *[f"vant{k} a{k} 0 dc {vdd / 4} ac 0.5 {phase[k]}" for k in range(4)],
        *[f"ra{k} a{k} n{k} {NODE_DRIVE_OHM}" for k in range(4)],
        "",
        "* CODES",
        *[f"vt{bit} t{bit} 0 {vdd if trim_code >> bit & 1 else 0}" for bit in range(5)],
        *[f"vif{bit} if{bit} 0 0" for bit in range(4)],
        "",
        "* AMPLIFIER HOLD",
        "vhold amp_hold 0 0",
        "",
        "* BASEBAND IN PLACE",
        "xbias vdd 0 ib_i ib_q vcm bias_gen",
        "xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3 oi_p oi_n oq_p oq_n oi_p oi_n oq_p oq_n",
        "+ vcm ib_i ib_q amp_hold vdd vdd 0 baseband",
        *[f"cl_{pin} {pin} 0 1p\nrl_{pin} {pin} 0 100k" for pin in ("oi_p", "oi_n", "oq_p", "oq_n")],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    for code in range(16):
        centre = receiver.if_of(code)
        body += [f"alter vif{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
        body += [
            "op",
            f"ac lin 3 {centre - CHECK_OFFSET:.6e} {centre + CHECK_OFFSET:.6e}",
            f"wrdata amp_code{code}.txt v(n0) v(n1) v(n2) v(n3) v(oi_p) v(oi_n) v(oq_p) v(oq_n)",
        ]
    body += ["rusage time", ".endc"]
    _, cpu = _deck(folder, "amp", env, body)
    names = ["v(n0)", "v(n1)", "v(n2)", "v(n3)", "v(oi_p)", "v(oi_n)", "v(oq_p)", "v(oq_n)"]
    drive = [0.5, 0.5j, -0.5, -0.5j]
    codes = {}
    for code in range(16):
        columns = read_ac(folder / f"amp_code{code}.txt", names)
        rows = []
        for index, freq in enumerate(columns["frequency"]):
            v = [columns[f"v(n{k})"][index] for k in range(4)]
            amps = [(drive[k] - v[k]) / NODE_DRIVE_OHM for k in range(4)]
            x = (v[0] - v[2]) - 1j * (v[1] - v[3])
            current = (amps[0] - amps[2]) - 1j * (amps[1] - amps[3])
            # the Q amplifier's outp is the pin oq_n, so its gain is (oq_n - oq_p) over (n1 - n3)
            gain_i = -(columns["v(oi_p)"][index] - columns["v(oi_n)"][index]) / (v[0] - v[2])
            gain_q = -(columns["v(oq_n)"][index] - columns["v(oq_p)"][index]) / (v[1] - v[3])
            y_plus = current / x
            rows.append({"freq": float(freq), "y_plus": [y_plus.real, y_plus.imag],
                         "a_i": [gain_i.real, gain_i.imag], "a_q": [gain_q.real, gain_q.imag]})
        codes[code] = rows
    return codes, cpu


def read_ac(path, names):
    """wrdata of an AC run with a single frequency scale: frequency, then real and imaginary of each vector."""
    if not path.is_file():
        raise deck.BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    expected = ["frequency"] + [part for name in names for part in (name, name)]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise deck.BenchError(f"{path.name}: header {header} is not {expected}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * len(names):
        raise deck.BenchError(f"{path.name}: {data.shape[1]} columns, expected {1 + 2 * len(names)}")
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def rf_port():
    """The port as deck.rf_port draws it: source, DC block, the bond wire between it and rf_in, the pad.

    The model carries the source, the bond's resistance and inductance in series and the pad at rf_in, and
    leaves out the DC block (0.16 ohm at 1 GHz). Any other element of the port is a bench error.
    """
    port = {line.split()[0].lower(): line.split() for line in deck.rf_port([(0.0, 1e9)])}
    known = {"vrf0", "vport", "rsrc", "cblock", "rbond_rf", "lbond_rf", "cpad"}
    if set(port) != known:
        raise deck.BenchError(f"model block runs: deck.rf_port holds {sorted(set(port) ^ known)}, which the model"
                              f" does not carry, or lacks it")
    values = {name: float(port[name][3]) for name in ("rsrc", "rbond_rf", "lbond_rf", "cpad")}
    return {"source_ohm": values["rsrc"], "rf_bond_ohm": values["rbond_rf"], "rf_bond_h": values["lbond_rf"],
            "pad_f": values["cpad"]}


def run_all(folder, env, lo_freq, cal):
    """Every block run the fit needs, at this corner and the calibration's trim code; returns what they measured."""
    folder.mkdir(parents=True, exist_ok=True)
    rsw, cpu_switch = switch_resistance(folder, env)
    banks, cpu_banks = bank_admittances(folder, env, cal["code"])
    c_rf, c_node, cpu_core = core_capacitance(folder, env)
    profile, cpu_profile = switch_profile(folder, env, lo_freq)
    amp, cpu_amp = amplifier_in_place(folder, env, cal["code"])
    blocks = {
        "trim_code": cal["code"],
        "lo_freq": lo_freq,
        **rf_port(),
        "r_sw": rsw,
        **banks,
        "c_rf_core": c_rf,
        "c_node_core": c_node,
        "switch_profile": profile,
        "amp": amp,
        "cpu_s": cal["cpu_s"] + cpu_switch + cpu_banks + cpu_core + cpu_profile + cpu_amp,
    }
    text = json.dumps(blocks, indent=1)
    (folder / "blocks.json").write_text(text)
    return json.loads(text)


def fitted_model(folder, env, lo_freq, cal, bench):
    """Block runs, fit and the model's build in folder. Returns the block runs, the fit's checks,
    the parameter file and the model's binary."""
    blocks = run_all(folder / "blocks", env, lo_freq, cal)
    try:
        params, checks = fit.fit(blocks)
    except fit.FitError as error:
        raise deck.BenchError(f"model fit: {error}") from None
    params_path = folder / "params.txt"
    fit.write(params_path, params, f"the block runs of {bench} in {folder.name}")
    return blocks, checks, params_path, model_run.build(folder / "model")
