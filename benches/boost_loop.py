"""The boost loop closes inside tac (gn drives the cascode gate, whose source na is the boost input),
so it cannot be cut at a pin. This run's tac is copied with the cascode gate on a port of its own,
and the loop is cut there by Tian's double injection.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

STATES = ("track", "hold", "reset")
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
    """One copy of the integrator with its own bias tree: inject is 'v' or 'i'."""
    rst = "{vdd_dig}" if state == "reset" else "0"
    vac, iac = ("1", "0") if inject == "v" else ("0", "1")
    lines = [
        f"iref_{name} vdd iref_{name} 5u",
        f"xbias_{name} vdd 0 iref_{name} range_q vbp_{name} vbp_hi_{name} vbpc_{name} vbnc_{name} vbpl_{name}"
        f" vbplc_{name} vref_{name} vbnp_{name} bias",
        f"vrst_{name} rst_{name} 0 {rst}",
        f"xtac_{name} vdd 0 vbnc_{name} vbpl_{name} vbplc_{name} vref_{name} rst_{name} vin_{name} vout_{name}"
        f" gn_{name} gl_{name} tac_cut",
        f"vinj_{name} gn_{name} gl_{name} dc 0 ac {vac}",
        f"iinj_{name} 0 gn_{name} dc 0 ac {iac}",
        f"cw_vin_{name} vin_{name} 0 4f",
        f"cw_vout_{name} vout_{name} 0 12f",
    ]
    if state == "track":
        lines += [f"xc0_{name}{k} vout_{name} 0 cap_cmim w=14u l=14u m=1" for k in range(4)]
    if state != "reset":
        lines += [f"lb_{name} vout_{name} dc_{name} 1g", f"vs_{name} dc_{name} vin_{name} dc 0"]
    return lines


def deck(header, netlist_path, cut_path):
    lines = ["boost loop of the integrator cascode", f'.include "{header}"', f'.include "{netlist_path}"',
             f'.include "{cut_path}"', "vdd vdd 0 {vdd}", "rrange range_q 0 1k"]
    for state in STATES:
        lines += copy(f"{state[0]}v", state, "v") + copy(f"{state[0]}i", state, "i")
    lines += [".option method=gear reltol=1e-4",
              ".control", "set num_threads=1", "set pm_least = 360", "set failed = 0", "op",
              "let top_t = v(vref_tv) - v(vin_tv)", "let top_h = v(vref_hv) - v(vin_hv)",
              'set top_t = "$&top_t"', 'set top_h = "$&top_h"']
    for drop in DROPS:
        lines += [f"let shift_t = $top_t - {drop}", f"let shift_h = $top_h - {drop}",
                  'set shift_t = "$&shift_t"', 'set shift_h = "$&shift_h"',
                  "alter vs_tv dc=$shift_t", "alter vs_ti dc=$shift_t",
                  "alter vs_hv dc=$shift_h", "alter vs_hi dc=$shift_h",
                  "ac dec 40 1k 20g"]
        states = STATES if drop == DROPS[0] else STATES[:2]
        for state in states:
            v, i = f"{state[0]}v", f"{state[0]}i"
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
    """An 18.5 ns ramp into the integrator with C0 attached, for the slope's settling."""
    return f"""boost loop settling in a ramp
.include "{header}"
.include "{netlist_path}"
vdd vdd 0 {{vdd}}
iref vdd iref 5u
rrange range_q 0 1k
xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias
xtac vdd 0 vbnc vbpl vbplc vref rst vin vout tac
xc0a vout 0 cap_cmim w=14u l=14u m=1
xc0b vout 0 cap_cmim w=14u l=14u m=1
xc0c vout 0 cap_cmim w=14u l=14u m=1
xc0d vout 0 cap_cmim w=14u l=14u m=1
cw_vin vin 0 4f
cw_vout vout 0 12f
vrst rst_src 0 pwl(0 {{vdd_dig}} 20n {{vdd_dig}} 20.1n 0)
rrst rst_src rst 1k
iramp 0 vin pwl(0 0 60n 0 60.1n 4u 78.5n 4u 78.6n 0)
.option method=gear reltol=1e-4
.save v(vout)
.control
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
    if any("failed" in line for line in lines) or len(lines) < 9:
        raise SystemExit("a loop or settling measure failed")


if __name__ == "__main__":
    main()
