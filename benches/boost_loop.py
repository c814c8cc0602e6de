"""The boost loop closes inside tac (gn drives the cascode gate, whose source na is the boost input),
so it cannot be cut at a pin. This run's tac is copied with the cascode gate on a port of its own,
and the loop is cut there by Tian's double injection.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

STATES = ("track", "ramp", "hold", "reset")
PREFIX = {"track": "t", "ramp": "p", "hold": "h", "reset": "r"}
LOADS = Path(__file__).resolve().parent / "loop_loads.inc"
DROPS = (0.0, 0.139, 0.278)


def cut_tac(netlist):
    """The tac subcircuit of this run, renamed tac_cut, with the cascode gate on port gn_load."""
    found = re.search(r"(?ims)^\.subckt\s+tac\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise SystemExit("no tac subcircuit in the netlist")
    ports, body = found[1].split(), found[2]
    cascode = re.compile(r"(?im)^(xmcn\s+\S+\s+)gn(\s)")
    if len(cascode.findall(body)) != 1:
        raise SystemExit("the cascode XMCN with its gate on gn was not found exactly once")
    body = cascode.sub(r"\1gn_load\2", body)
    return f".subckt tac_cut {' '.join(ports)} gn gn_load\n{body}.ends tac_cut\n"


def copy(name, state, inject):
    """One copy of the integrator with its own bias tree and the loads of the core: inject is 'v' or 'i'."""
    rst = "high_s" if state == "reset" else "low_s"
    ramp = "high_s" if state == "ramp" else "low_s"
    # the core's track gate closes the sampler whenever rst is high
    smp = "high_s" if state in ("track", "ramp", "reset") else "low_s"
    vac, iac = ("1", "0") if inject == "v" else ("0", "1")
    lines = [
        f"iref_{name} vdd iref_{name} 5u",
        f"xbias_{name} vdd 0 iref_{name} range_q vbp_{name} vbp_hi_{name} vbpc_{name} vbnc_{name} vbpl_{name}"
        f" vbplc_{name} vref_{name} vbnp_{name} bias",
        f"xbrst_{name} rst_{name} {rst} vdd_dig 0 sg13g2_buf_2",
        f"xtac_{name} vdd 0 vbnc_{name} vbpl_{name} vbplc_{name} vref_{name} rst_{name} vin_{name} vout_{name}"
        f" gn_{name} gl_{name} tac_cut",
        f"xload_{name} vdd 0 vdd_dig vbp_{name} vbp_hi_{name} vbpc_{name} {ramp} {smp} vin_{name} vout_{name}"
        f" v0_{name} tac_loads",
        f"vinj_{name} gn_{name} gl_{name} dc 0 ac {vac}",
        f"iinj_{name} 0 gn_{name} dc 0 ac {iac}",
    ]
    if smp == "low_s":
        lines += [f"lv0_{name} v0_{name} held 1g"]
    if state != "reset":
        lines += [f"lb_{name} vout_{name} dc_{name} 1g", f"vs_{name} dc_{name} vin_{name} dc 0"]
    return lines


def fixture(header, netlist_path):
    """Includes, supplies and the logic levels that the kit buffers of every copy take."""
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [f'.include "{header}"', f'.include "{netlist_path}"', f'.include "{stdcell}"', f'.include "{LOADS}"',
            "vdd vdd 0 {vdd}", "vdig vdd_dig 0 {vdd_dig}", "vlow low_s 0 0", "vhigh high_s 0 {vdd_dig}",
            "rrange range_q 0 1k"]


def deck(header, netlist_path, cut_path):
    lines = ["boost loop of the integrator cascode"] + fixture(header, netlist_path) + [
        f'.include "{cut_path}"',
        "* v0 keeps a held level of its own while the sampler's switches are open",
        "vheld held 0 0.4"]
    for state in STATES:
        lines += copy(f"{PREFIX[state]}v", state, "v") + copy(f"{PREFIX[state]}i", state, "i")
    moving = [PREFIX[state] for state in STATES if state != "reset"]
    lines += [".option method=gear reltol=1e-4",
              ".control", "set num_threads=1", "set pm_least = 360", "set failed = 0", "op",
              "let held_level = v(vref_hv) - 0.139", "alter vheld dc=$&held_level"]
    for prefix in moving:
        lines += [f"let top_{prefix} = v(vref_{prefix}v) - v(vin_{prefix}v)", f'set top_{prefix} = "$&top_{prefix}"']
    for drop in DROPS:
        for prefix in moving:
            lines += [f"let shift = $top_{prefix} - {drop}", 'set shift = "$&shift"',
                      f"alter vs_{prefix}v dc=$shift", f"alter vs_{prefix}i dc=$shift"]
        lines += ["ac dec 40 1k 20g"]
        states = STATES if drop == DROPS[0] else STATES[:-1]
        for state in states:
            v, i = f"{PREFIX[state]}v", f"{PREFIX[state]}i"
            tag = f"{state}_{int(drop * 1000)}"
            lines += [
                f"let iv1 = i(vinj_{v})", f"let iv2 = i(vinj_{i})",
                f"let loop = -1/(1-1/(2*(iv1*v(gn_{i})-v(gn_{v})*iv2)+v(gn_{v})+iv2))",
                "let loop_mag = mag(loop)", "let loop_phase = cph(loop)*180/pi",
                "let dc_gain = db(loop_mag[0])",
                "let fu = -1", "let phase_u = -360",
                "meas ac fu when loop_mag=1 fall=last",
                "meas ac phase_u find loop_phase at=fu",
                "if (fu <= 0) | (dc_gain < 0)", "  set failed = 1", "end",
                "let pm = 180 + phase_u",
                "let fu_mhz = fu/1e6",
                f'echo "{tag}: loop gain $&dc_gain dB, unity at $&fu_mhz MHz, margin $&pm deg"',
                "if pm < $pm_least", '  set pm_least = "$&pm"', "end"]
        lines += ["destroy"]
    lines += ["if $failed = 1", '  echo "boost_margin_deg = failed"', "else",
              '  echo "boost_margin_deg = $pm_least"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(header, netlist_path):
    """An 18.5 ns ramp from the ramp source into the integrator while C0 tracks, for the slope's settling."""
    lines = ["boost loop settling in a ramp"] + fixture(header, netlist_path) + [
        "iref vdd iref 5u",
        "xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias",
        "vrst rst_s 0 pwl(0 {vdd_dig} 20n {vdd_dig} 20.1n 0)",
        "vramp ramp_s 0 pwl(0 0 60n 0 60.1n {vdd_dig} 78.5n {vdd_dig} 78.6n 0)",
        "xbrst rst rst_s vdd_dig 0 sg13g2_buf_2",
        "xtac vdd 0 vbnc vbpl vbplc vref rst vin vout tac",
        "xload vdd 0 vdd_dig vbp vbp_hi vbpc ramp_s high_s vin vout v0 tac_loads",
        ".option method=gear reltol=1e-4",
        ".save v(vout)",
    ]
    return "\n".join(lines) + "\n" + """.control
set num_threads=1
tran 5p 80n
let late = 0
let early = 1
meas tran late find v(vout) at=78n
meas tran early find v(vout) at=77n
let slope_end = (late - early)/1n
let slope = deriv(v(vout))
let error = abs(slope/slope_end - 1) - 0.005
let t_settle = 0
meas tran t_settle when error=0 cross=last from=61n to=78n
if (t_settle < 61n) | (slope_end > -1e6)
  echo "ramp_settle_ns = failed"
else
  let settle_ns = (t_settle - 60.1n)*1e9
  echo "ramp_settle_ns = $&settle_ns"
end
.endc
.end
"""


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error|failed!", done.stdout + done.stderr):
        sys.stdout.write(done.stdout[-3000:])
        raise SystemExit(f"ngspice failed on {name}")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cut_path = folder / "tac_cut.spice"
    cut_path.write_text(cut_tac(Path(netlist_path).read_text()))
    text = run(folder, "boost_ac", deck(header, netlist_path, cut_path))
    text += run(folder, "boost_ramp", ramp_deck(header, netlist_path))
    lines = [line for line in text.splitlines() if re.match(r"^(\w+_\d+: |boost_margin_deg|ramp_settle_ns)", line)]
    print("\n".join(lines))
    expected = len(STATES) + (len(DROPS) - 1) * (len(STATES) - 1) + 2
    if any("failed" in line for line in lines) or len(lines) < expected:
        raise SystemExit("a loop or settling measure failed")


if __name__ == "__main__":
    main()
