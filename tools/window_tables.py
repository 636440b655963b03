#!/usr/bin/env python3
# ==============================================================================
# window_tables.py    Detector window and comparator decision time tables
# ==============================================================================
"""Write tools/tables/window_CORNER.csv, tools/tables/window_decision_CORNER.csv
and tools/tables/window_summary.csv.

Run from the repository root with PDK_ROOT set:  python3 tools/window_tables.py
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ---- sweep settings -----------------------------------------------------------
CORNERS = {
    "tt":   {"process": "tt", "rescap": "typical", "params": "nom",  "vdd": 1.80, "temp": 27},
    "slow": {"process": "ss", "rescap": "high",    "params": "high", "vdd": 1.62, "temp": -40},
    "fast": {"process": "ff", "rescap": "low",     "params": "low",  "vdd": 1.98, "temp": 125},
}

LSB_V        = 2.4 / 1024
VCM_V        = 0.6
TOP_PLATE_PF = 1.6
INPUTS_LSB   = [8, 4, 2, 1, 0.5, 0.25, 0.1]
FLAG_LOAD_FF = 8
CODES        = range(32)
BASE_UNITS   = 10
PERIOD_NS    = 12.5
CLOCK_NS     = 4.0

# Calibration cases: residue at the comparator and current ratio K
CASES = [(4, 4 / 3), (2, 4 / 3)]

ROOT      = Path(__file__).resolve().parent.parent
TABLES    = ROOT / "tools" / "tables"
GENERATOR = "tools/window_tables.py"


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("window_tables.py: PDK_ROOT is not set")
    base = Path(pdk) / "sky130A"
    if not (base / "libs.tech" / "combined" / "continuous").is_dir():
        sys.exit(f"window_tables.py: kit models not found under {base}")
    return base


def header(corner):
    settings = CORNERS[corner]
    combined = kit() / "libs.tech" / "combined"
    process, rescap, params = settings["process"], settings["rescap"], settings["params"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{params}.spice",
             f"continuous/parameters_cap_{params}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice",
             f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".include {kit() / 'libs.ref' / 'sky130_fd_sc_hd' / 'spice' / 'sky130_fd_sc_hd.spice'}",
              f".include {ROOT / 'circuits' / 'comparator.sp'}",
              f".include {ROOT / 'circuits' / 'detector.sp'}",
              f".include {ROOT / 'circuits' / 'ramp_dac.sp'}",
              f".temp {settings['temp']}",
              f".param vdd={settings['vdd']}"]
    return lines


def run_ngspice(deck, workdir, name):
    deck_path = Path(workdir) / f"{name}.sp"
    deck_path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                            capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit(f"window_tables.py: ngspice failed on {name}")
    return result.stdout


def results(text, key, count):
    # Each measure is echoed as "key index value"; a missing one is an error
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == key:
            found[int(float(fields[1]))] = float(fields[2])
    if sorted(found) != list(range(count)):
        sys.exit(f"window_tables.py: {key} gave {len(found)} of {count} values")
    return [found[index] for index in range(count)]


# ---- comparator decision time ---------------------------------------------------
def decision_sweep(corner, workdir):
    vdd = CORNERS[corner]["vdd"]
    deck = [f"comparator decision time {corner}"] + header(corner)
    deck += [f"vdd vdd 0 {vdd}",
             f"vclk clks 0 pulse(0 {vdd} 2n 0.5n 0.5n 4n 20n)",
             "rclk clks clkin 50"]

    # Each input sits on a top-plate capacitance fed through 10 kOhm, so
    # kickback moves it as it moves the DAC.
    for index, lsb in enumerate(INPUTS_LSB):
        half = lsb * LSB_V / 2
        deck += [f"vp{index} srcp{index} 0 {VCM_V + half:.6f}",
                 f"vn{index} srcn{index} 0 {VCM_V - half:.6f}",
                 f"rp{index} srcp{index} inp{index} 10k",
                 f"rn{index} srcn{index} inn{index} 10k",
                 f"cp{index} inp{index} 0 {TOP_PLATE_PF}p",
                 f"cn{index} inn{index} 0 {TOP_PLATE_PF}p",
                 f"xb{index} clkin 0 0 vdd vdd clk{index} sky130_fd_sc_hd__buf_4",
                 f"xc{index} inp{index} inn{index} clk{index} outp{index} outn{index} "
                 f"flag{index} vdd 0 comparator",
                 f"xlp{index} outp{index} 0 0 vdd vdd lp{index} sky130_fd_sc_hd__inv_1",
                 f"xln{index} outn{index} 0 0 vdd vdd ln{index} sky130_fd_sc_hd__inv_1",
                 f"xlm{index} outn{index} 0 0 vdd vdd lm{index} sky130_fd_sc_hd__inv_1",
                 f"cf{index} flag{index} 0 {FLAG_LOAD_FF}f"]
    deck += [".control", "set num_threads=1", "tran 2p 6n", f"let half = {vdd / 2}"]
    for index in range(len(INPUTS_LSB)):
        deck += [f"meas tran td{index} trig v(clk{index}) val=half rise=1 "
                 f"targ v(flag{index}) val=half rise=1",
                 f"echo decision {index} $&td{index}"]
    deck += [".endc", ".end"]
    text = run_ngspice(deck, workdir, f"decision_{corner}")
    return np.array(results(text, "decision", len(INPUTS_LSB))) * 1e9


# ---- detector window against code -------------------------------------------------
def window_sweep(corner, workdir):
    # Each code gets its own operating point and one decision, so the bias
    # mirror has settled from the code change, as it has in a conversion.
    vdd = CORNERS[corner]["vdd"]
    deck = [f"detector window against code {corner}"] + header(corner)
    deck += [f"vdd vdd 0 {vdd}",
             "ibias vdd ibias 10u",
             "ribias vdd ibias 10meg",
             f"vclk clks 0 pulse(0 {vdd} 4n 0.5n 0.5n {CLOCK_NS}n {PERIOD_NS}n)",
             f"vclr clrs 0 pulse({vdd} 0 1n 0.5n 0.5n {PERIOD_NS - 3}n {PERIOD_NS}n)",
             "rclk clks clkin 50",
             "rclr clrs clrin 50",
             "xbclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4",
             "xbclr clrin 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2",
             "cclk clk 0 10f",
             "vflag flag 0 0",
             "vmoff meta_off 0 0"]
    for bit in range(5):
        deck += [f"vcode{bit} cs{bit} 0 dc 0",
                 f"xbc{bit} cs{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_1"]
    deck += ["xdet ramp clk flag clr meta_off en valid meta vdd 0 detector",
             "xdac ibias code0 code1 code2 code3 code4 en ramp vdd 0 ramp_dac",
             "xlv1 valid 0 0 vdd vdd lv1 sky130_fd_sc_hd__inv_1",
             "xlv2 valid 0 0 vdd vdd lv2 sky130_fd_sc_hd__inv_1",
             "xlm1 meta 0 0 vdd vdd lm1 sky130_fd_sc_hd__inv_1",
             "xlm2 meta 0 0 vdd vdd lm2 sky130_fd_sc_hd__inv_1",
             "xlm3 meta 0 0 vdd vdd lm3 sky130_fd_sc_hd__inv_1",
             "cvalid valid 0 3f",
             "cmeta meta 0 3f",
             ".control", "set num_threads=1",
             "save v(clk) v(xdet.trip) v(meta)",
             f"let half = {vdd / 2}"]
    for code in CODES:
        for bit in range(5):
            deck.append(f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        deck += [f"tran 5p {PERIOD_NS - 4}n",
                 "meas tran tc trig v(clk) val=half rise=1 targ v(xdet.trip) val=half rise=1",
                 "meas tran tw trig v(clk) val=half rise=1 targ v(meta) val=half rise=1",
                 f"echo crossing {code} $&tc",
                 f"echo window {code} $&tw",
                 "destroy all"]
    deck += [".endc", ".end"]
    text = run_ngspice(deck, workdir, f"window_{corner}")
    crossing = np.array(results(text, "crossing", len(CODES))) * 1e9
    window = np.array(results(text, "window", len(CODES))) * 1e9
    return crossing, window


# ---- calibration estimate -------------------------------------------------------------
def decision_at(decision, inputs):
    # Decision time is taken as linear in ln(input) between measured points
    return np.interp(np.log(inputs), np.log(np.array(INPUTS_LSB))[::-1], decision[::-1])


def input_at(decision, time):
    order = np.argsort(decision)
    return float(np.exp(np.interp(time, decision[order], np.log(np.array(INPUTS_LSB))[order])))


def local_tau(decision, input_lsb):
    # Slope of decision time against ln(input) on the bracketing pair
    logs = np.log(np.array(INPUTS_LSB))
    upper = int(np.clip(np.searchsorted(-logs, -np.log(input_lsb)), 1, len(logs) - 1))
    return (decision[upper] - decision[upper - 1]) / (logs[upper - 1] - logs[upper])


def calibrate(decision, crossing, residue, ratio):
    # The search trips at the lowest code whose crossing precedes the flag
    target = decision_at(decision, residue)
    tripping = [code for code in CODES if crossing[code] < target]
    trip = tripping[0] if tripping else None
    if trip is None or trip == 0:
        return None
    scaled = int(round((BASE_UNITS + trip) / ratio)) - BASE_UNITS
    scaled = int(np.clip(scaled, 0, len(CODES) - 1))
    threshold = input_at(decision, crossing[scaled])
    tau = local_tau(decision, min(max(threshold, INPUTS_LSB[-1]), INPUTS_LSB[0]))
    step = crossing[scaled - 1] - crossing[scaled] if scaled > 0 else float("nan")
    return trip, scaled, crossing[scaled], threshold, step * 1e3, tau * 1e3


# ---- tables --------------------------------------------------------------------------------
def write_tables(corner, decision, crossing, window):
    settings = CORNERS[corner]
    where = (f"{settings['process']} {settings['vdd']} V {settings['temp']} C, "
             f"res and cap {settings['rescap']}")
    with open(TABLES / f"window_{corner}.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: one decision of detector and ramp_dac from "
                     f"the operating point of each code 0 to 31, flag low, {where}\n")
        handle.write("# units -, ns, ns; crossing is clk to the arbiter ramp input, window is clk to meta\n")
        handle.write("code,crossing_ns,window_ns\n")
        for code in CODES:
            handle.write(f"{code},{crossing[code]:.4f},{window[code]:.4f}\n")
    with open(TABLES / f"window_decision_{corner}.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: transient of comparator, clk to flag, inputs "
                     f"on {TOP_PLATE_PF} pF through 10 kOhm, flag load {FLAG_LOAD_FF} fF, {where}\n")
        handle.write("# units LSB, ns\n")
        handle.write("input_lsb,decision_ns\n")
        for lsb, time in zip(INPUTS_LSB, decision):
            handle.write(f"{lsb:g},{time:.4f}\n")


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    summary = []
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            decision = decision_sweep(corner, workdir)
            crossing, window = window_sweep(corner, workdir)
            write_tables(corner, decision, crossing, window)
            if np.any(np.diff(crossing) >= 0):
                sys.exit(f"window_tables.py: crossing is not monotonic in code at {corner}")
            for residue, ratio in CASES:
                summary.append((corner, residue, ratio, calibrate(decision, crossing, residue, ratio)))

    with open(TABLES / "window_summary.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: calibration estimate from window_CORNER.csv "
                     "and window_decision_CORNER.csv, offset-free, search tie at equal arrival\n")
        handle.write("# units -, LSB, -, -, -, ns, LSB, ps, ps, -\n")
        handle.write("corner,residue_lsb,ratio,trip_code,scaled_code,crossing_ns,"
                     "threshold_lsb,step_ps,tau_ps,step_tau\n")
        for corner, residue, ratio, result in summary:
            if result is None:
                handle.write(f"{corner},{residue:g},{ratio:.4f},,,,,,,\n")
                print(f"{corner:5s} r={residue:g} LSB: search leaves the code range")
                continue
            trip, scaled, cross, threshold, step, tau = result
            handle.write(f"{corner},{residue:g},{ratio:.4f},{trip},{scaled},{cross:.4f},"
                         f"{threshold:.3f},{step:.1f},{tau:.1f},{step / tau:.2f}\n")
            print(f"{corner:5s} r={residue:g} LSB K={ratio:.3f}: trip {trip:2d}, scaled {scaled:2d}, "
                  f"threshold {threshold:.2f} LSB, step {step:.1f} ps = {step / tau:.2f} tau")


if __name__ == "__main__":
    main()
