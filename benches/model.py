import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bustac import linearity, measure, model_fit  # noqa: E402

RAMPS = [6.5e-9 + index * 0.8e-9 for index in range(16)]
LEAD = 3.5e-9
HITS = 65536
SEED = 1


def probe_core(netlist):
    """This run's core subcircuit, renamed core_probe, with the integrator input vin on a port of its own."""
    found = re.search(r"(?ims)^\.subckt\s+core\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise SystemExit("no core subcircuit in the netlist")
    ports, body = found[1].split(), found[2]
    if "vin" in ports or not re.search(r"(?m)^[^*\n]*\svin(\s|$)", body):
        raise SystemExit("the core has no inner node vin")
    return f".subckt core_probe {' '.join(ports)} vin\n{body}.ends core_probe\n"


def includes(folder):
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{folder / "core_probe.spice"}"', f'.include "{stdcell}"']


def conversion_circuit(folder):
    """Bias, core and comparator in one conversion, each logic input through a kit buffer."""
    return includes(folder) + [
        ".param tck=6.25n tedge=100p tarm=60n thit=150n",
        ".param rangeq=0 rundown=1 tramp=6.5n trun={1.25*64*tramp+150n}",
        ".param tstop={thit+tramp} thold={tstop+25n} trd={tstop+31.25n} tend={trd+rundown*trun+10n}",
        ".csparam tend={tend} trd={trd} thold={thold} logic_level={vdd_dig}",
        "vdd vdd 0 {vdd}",
        "vdig vdd_dig 0 {vdd_dig}",
        "iref vdd iref 5u",
        "",
        "* C0 tracks from the start, because with smp low both its plates float at the operating point",
        "vrst rst_s 0 pwl(0 {vdd_dig} {tarm} {vdd_dig} {tarm+tedge} 0)",
        "vsmp smp_s 0 pwl(0 {vdd_dig} {thold} {vdd_dig} {thold+tedge} 0)",
        "vramp ramp_s 0 pwl(0 0 {thit} 0 {thit+tedge} {vdd_dig} {tstop} {vdd_dig} {tstop+tedge} 0)",
        "vrd rd_s 0 pwl(0 0 {trd} 0 {trd+tedge} {vdd_dig})",
        "vclk clk_s 0 pulse(0 {vdd_dig} {trd+tck} {tedge} {tedge} {tck/2-tedge} {tck})",
        "vrange range_s 0 {rangeq*vdd_dig}",
        "xbrst rst rst_s vdd_dig 0 sg13g2_buf_2",
        "xbsmp smp smp_s vdd_dig 0 sg13g2_buf_2",
        "xbramp ramp_on ramp_s vdd_dig 0 sg13g2_buf_2",
        "xbrd rd rd_s vdd_dig 0 sg13g2_buf_2",
        "xbrange range_q range_s vdd_dig 0 sg13g2_buf_2",
        "xbclk clk_cmp clk_s vdd_dig 0 sg13g2_buf_2",
        "xread cmp_read cmp_out vdd_dig 0 sg13g2_buf_1",
        "",
        "xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias",
        "xcore vdd 0 vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0 core",
        "xcmp vdd 0 clk_cmp v0 vref cmp_out vbnp comparator",
        "",
        "* estimated wire loads on the bias and reference lines",
        "cw_vbp vbp 0 20f", "cw_vbp_hi vbp_hi 0 10f", "cw_vbpc vbpc 0 20f", "cw_vbnc vbnc 0 5f",
        "cw_vbpl vbpl 0 5f", "cw_vbplc vbplc 0 5f", "cw_vref vref 0 20f", "cw_vbnp vbnp 0 10f",
        "",
        "* a 1 TOhm shunt on every node, because at ss_cold a rundown stopped with 'timestep too small' at iref",
        ".option rshunt=1e12",
        ".option method=gear reltol=1e-3",
    ]


def curvature_deck(folder):
    """16 ramps held on C0, then one rundown from below the lowest level up past the highest."""
    span = RAMPS[-1] - RAMPS[0]
    lines = ["held ramps and one rundown for the curvature"] + conversion_circuit(folder) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set ramps = ( " + " ".join(f"{ramp:.4g}" for ramp in RAMPS) + " )",
        "set number = 0",
        "alterparam rundown = 0",
        "foreach ramp $ramps",
        "  let next = $number + 1",
        '  set number = "$&next"',
        "  alterparam tramp = $ramp",
        "  reset",
        "  save v(ramp_on) v(rd) v(v0) v(vref)",
        "  tran 0.1n $&tend 0 1n",
        "  let mid = logic_level / 2",
        "  let over = v(v0) - v(vref)",
        "  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1",
        "",
        "  * held on the ramp's own restore before the first comparator clock, taken back to rd",
        "  meas tran restore_start when v(rd)=mid rise=1",
        "  let early = restore_start + 4n",
        "  let late = restore_start + 5.75n",
        "  meas tran early_level find over at=$&early",
        "  meas tran late_level find over at=$&late",
        "  let held = early_level - (late_level - early_level) * 4 / 1.75",
        "  meas tran reference find v(vref) at=$&early",
        '  echo "ramp$number = $&width"',
        '  echo "held$number = $&held"',
        "  if $number = 1",
        "    let past = reference + held + 5m",
        '    set past = "$&past"',
        "  end",
        "end",
        "",
        "* the rundown starts 3.5 ns of ramp below the lowest level, because at ss_cold its slope settles over",
        "* about 30 cycles, and it stops 5 mV past the highest level, whose restore to vref is common to all",
        "alterparam rundown = 1",
        f"alterparam tramp = {RAMPS[-1] + LEAD:.4g}",
        f"alterparam trun = {1.2 * 64 * (span + LEAD):.4g}",
        "reset",
        "save v(rd) v(clk_cmp) v(v0) v(vref)",
        "stop when time > $&trd when v(v0) > $past",
        "tran 0.1n $&tend 0 1n",
        "let over = v(v0) - v(vref)",
        "let clock = v(clk_cmp)",
        "wrdata rundown.txt over clock",
        "let mid = logic_level / 2",
        "meas tran start when v(rd)=mid rise=1",
        'echo "rundown_start = $&start"',
        'echo "logic_level = $&logic_level"',
        f'echo "ramps = {len(RAMPS)}"',
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_copy(name, range_level, ramp_on, rst, smp, rd):
    return [
        f"iref_{name} vdd iref_{name} 5u",
        f"xbias_{name} vdd 0 iref_{name} {range_level} vbp_{name} vbp_hi_{name} vbpc_{name} vbnc_{name} vbpl_{name}"
        f" vbplc_{name} vref_{name} vbnp_{name} bias",
        f"xcore_{name} vdd 0 vbp_{name} vbp_hi_{name} vbpc_{name} vbnc_{name} vbpl_{name} vbplc_{name} vref_{name}"
        f" {ramp_on} {rst} {smp} {rd} vout_{name} v0_{name} vin_{name} core_probe",
        f"xcmp_{name} vdd 0 low v0_{name} vref_{name} out_{name} vbnp_{name} comparator",
    ]


def block_deck(folder, mid_over):
    """Currents at the mid-swing levels and capacitances at 1 MHz, each copy of the blocks with its own bias tree.

    vin is held at the integrator's input level, where the loop keeps it through a ramp, and vout
    with it, so that the open reset switch carries nothing and the vin source takes exactly I_F. The
    integrator is out of reset, because in reset the track gate closes the sampler's switches and
    joins v0 to vout.
    v0 is held at the middle of the held levels, which a restore sweeps, so I_S is its mid-swing
    value. Each capacitance is the imaginary part of an admittance at 1 MHz, where the 1 GH loop
    inductor is open and the integrator's gain is still high: CF from the voltage that a current
    into vin makes at vout, and the capacitance on v0 from the current of a source on v0.
    """
    lines = ["currents and capacitances of the model"] + includes(folder) + [
        "vdd vdd 0 {vdd}",
        "vdig vdd_dig 0 {vdd_dig}",
        "vhigh high_s 0 {vdd_dig}",
        "vlow low_s 0 0",
        "xbhigh high high_s vdd_dig 0 sg13g2_buf_2",
        "xblow low low_s vdd_dig 0 sg13g2_buf_2",
        "",
        "* fast sources into vin and the slow source into v0, range A and range B",
    ]
    for name, range_level in (("a", "low"), ("b", "high")):
        lines += block_copy(name, range_level, "high", "low", "low", "high")
        lines += [f"vfast_{name} vin_{name} 0 0.4", f"vhold_{name} vout_{name} 0 0.4", f"vslow_{name} v0_{name} 0 0.4"]
    lines += [
        "",
        "* CF from a current into vin, the integrator's dc loop closed by an inductor that shifts vout",
        *block_copy("f", "low", "low", "low", "low", "high"),
        "lloop_f vout_f loop_f 1g",
        "vshift_f loop_f vin_f dc 0",
        "iinject_f 0 vin_f dc 0 ac 1",
        "vhold_f v0_f 0 0.4",
        "",
        "* capacitance on v0 in the rundown, C0 held and its plate switch closed",
        *block_copy("c", "low", "low", "low", "low", "high"),
        "lloop_c vout_c loop_c 1g",
        "vshift_c loop_c vin_c dc 0",
        "vprobe_c v0_c 0 dc 0.4 ac 1",
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "op",
        "let input_level = v(vin_f)",
        f"let v0_level = v(vref_f) + ({mid_over:.6g})",
        "let shift = v0_level - input_level",
        'set input_level = "$&input_level"',
        'set v0_level = "$&v0_level"',
        'set shift = "$&shift"',
        "alter vfast_a dc=$input_level", "alter vhold_a dc=$input_level", "alter vslow_a dc=$v0_level",
        "alter vfast_b dc=$input_level", "alter vhold_b dc=$input_level", "alter vslow_b dc=$v0_level",
        "alter vshift_f dc=$shift", "alter vhold_f dc=$v0_level",
        "alter vshift_c dc=$shift", "alter vprobe_c dc=$v0_level",
        "op",
        "let fast_a = i(vfast_a)", "let slow_a = i(vslow_a)",
        "let fast_b = i(vfast_b)", "let slow_b = i(vslow_b)",
        "let vout_level = v(vout_c)",
        'echo "input_level = $input_level"',
        'echo "v0_level = $v0_level"',
        'echo "vout_level = $&vout_level"',
        'echo "fast_a = $&fast_a"', 'echo "slow_a = $&slow_a"',
        'echo "fast_b = $&fast_b"', 'echo "slow_b = $&slow_b"',
        "ac lin 1 1meg 1meg",
        "let omega = 2 * pi * real(frequency)",
        "let feedback_cap = 1 / (omega * imag(v(vout_f)))",
        "let feedback_phase = cph(v(vout_f)) * 180 / pi",
        "let hold_cap = -imag(i(vprobe_c)) / omega",
        'echo "feedback_cap = $&feedback_cap"',
        'echo "feedback_phase = $&feedback_phase"',
        'echo "hold_cap = $&hold_cap"',
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(folder):
    """The comparator's trip, clocked at 160 MHz, inn on vref and inp ramped slowly through it."""
    lines = ["comparator trip point"] + includes(folder) + [
        ".param tck=6.25n tedge=100p tstart=30n tramp=437.5n vlow=0.546 vhigh=0.553",
        ".csparam logic_level={vdd_dig}",
        "vdd vdd 0 {vdd}",
        "vdig vdd_dig 0 {vdd_dig}",
        "iref vdd iref 5u",
        "vrange range_s 0 0",
        "xbrange range_q range_s vdd_dig 0 sg13g2_buf_2",
        "xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias",
        "cw_vref vref 0 20f",
        "cw_vbnp vbnp 0 10f",
        "vclk clk_s 0 pulse(0 {vdd_dig} 10n {tedge} {tedge} {tck/2-tedge} {tck})",
        "xbclk clk clk_s vdd_dig 0 sg13g2_buf_2",
        "",
        "* inp from a source through the hold capacitance, 0.1 mV a cycle, a twelfth of a rundown's slope",
        "vinp inp_s 0 pwl(0 {vlow} {tstart} {vlow} {tstart+tramp} {vhigh})",
        "rinp inp_s inp 500",
        "cinp inp 0 1.2p",
        "xcmp vdd 0 clk inp vref out vbnp comparator",
        "xread cmp_read out vdd_dig 0 sg13g2_buf_1",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "op",
        "let low = v(vref) - 4m",
        "let high = v(vref) + 3m",
        "alterparam vlow = $&low",
        "alterparam vhigh = $&high",
        "reset",
        "save v(inp_s) v(vref) v(cmp_read)",
        "let half = logic_level / 2",
        'set half = "$&half"',
        "stop when time > 25n when v(cmp_read) > $half",
        "tran 20p 480n",
        "meas tran start_level find v(cmp_read) at=25n",
        "meas tran trip_time when v(cmp_read)=$half rise=1 td=25n",
        "meas tran trip_inp find v(inp_s) at=$&trip_time",
        "meas tran trip_vref avg v(vref) from=25n to=$&trip_time",
        "let offset = trip_inp - trip_vref",
        "if start_level > 0.4 * $half",
        '  echo "error: the comparator output is high before the ramp"',
        "end",
        'echo "offset = $&offset"',
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_spice(folder, name, text, spent):
    """One ngspice run; its CPU seconds go into spent under its name."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
    spent[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(
            r"(?im)^(error|.*timestep too small)|failed!|simulation\(s\) aborted", output):
        raise SpiceError(name, output[-3000:])
    return measure.read_log(output)


class SpiceError(Exception):
    def __init__(self, name, tail):
        super().__init__(f"ngspice failed on {name}")
        self.tail = tail


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "core_probe.spice").write_text(probe_core(netlist))
    spent = {}

    # the runs that need no other run go side by side, each on one thread
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            curvature = pool.submit(run_spice, folder, "curvature", curvature_deck(folder), spent)
            comparator = pool.submit(run_spice, folder, "comparator", comparator_deck(folder), spent)
            values = curvature.result()
            ends = measure.need(values, "held1", f"held{len(RAMPS)}")
            values.update(run_spice(folder, "blocks", block_deck(folder, sum(ends) / 2), spent))
            values.update(comparator.result())
    except SpiceError as error:
        sys.stdout.write(error.tail)
        raise SystemExit(str(error)) from None
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}") from None

    try:
        columns = measure.read_columns((folder / "rundown.txt").read_text(errors="replace"), ["time", "over", "clock"])
        params, fit = model_fit.parameters(values, columns)
        lines = [f"{name} = {value!r}" for name, value in params.items()]
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")

        before = os.times()
        with ThreadPoolExecutor(max_workers=2) as pool:
            counts = dict(zip("ab", pool.map(lambda name: model_fit.histogram(folder, params, name, HITS, SEED), "ab")))
        after = os.times()
        spent["histograms"] = (after.children_user + after.children_system
                               - before.children_user - before.children_system)

        figures = {}
        for range_name in ("a", "b"):
            first, last = model_fit.code_range(counts[range_name])
            figures[f"first_{range_name}_code"], figures[f"last_{range_name}_code"] = first, last
            result = linearity.linearity(counts[range_name], first, last)
            figures[f"dnl_{range_name}_lsb"] = abs(result["dnl_lsb"])
            figures[f"inl_{range_name}_lsb"] = abs(result["inl_lsb"])
            figures[f"dnl_{range_name}_code"] = result["dnl_code"]
            figures[f"inl_{range_name}_code"] = result["inl_code"]
            figures[f"bin_{range_name}_model_ps"] = model_fit.mean_bin_ps(
                counts[range_name], first, last, model_fit.WINDOW_NS[range_name], HITS)
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}") from None

    figures["bin_a_transistor_ps"] = fit["transistor_bin_ps"]
    figures["bin_error_pct"] = model_fit.bin_error_pct(figures["bin_a_model_ps"], fit["transistor_bin_ps"])
    figures.update({
        "r_i_a": params["CURRENT_RATIO_A"], "r_i_b": params["CURRENT_RATIO_B"], "r_c": params["CAP_RATIO"],
        "r_i_a_mid": fit["ratio_mid_a"], "r_i_b_mid": fit["ratio_mid_b"],
        "curvature_per_ns": params["CURVATURE"], "offset_mv": 1e3 * params["OFFSET"],
        "slow_current_na": 1e9 * params["SLOW_CURRENT"], "hold_cap_ff": 1e15 * params["HOLD_CAP"],
        "feedback_cap_ff": 1e15 * values["feedback_cap"], "restore_slope": fit["restore_slope"],
        "fit_residual_ps": 1e3 * fit["fit_residual_ns"],
    })
    figures.update({f"cpu_{name}_s": seconds for name, seconds in spent.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
