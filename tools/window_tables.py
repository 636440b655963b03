#!/usr/bin/env python3
# ==============================================================================
# window_tables.py    Detector window and comparator decision time tables
# ==============================================================================
"""Write tools/tables/window_CORNER.csv, tools/tables/window_decision_CORNER.csv
and tools/tables/window_summary.csv from the race of detector and comparator.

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

LSB_V        = 2.1e-3          # one LSB at the comparator, after the DAC attenuation
VCM_V        = 0.6
TOP_PLATE_PF = 1.6
INPUTS_LSB   = [8, 4, 2, 1, 0.5, 0.25, 0.1]
CODES        = range(32)
BASE_UNITS   = 20
RESIDUE_LSB  = 4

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


# ---- race sweep --------------------------------------------------------------------
def race_deck(corner):
    # The comparator drives the detector's xp and xn. The detector's flag input
    # is held low, so its ramp trips at every code; a second detector loads the
    # flag as in the channel.
    vdd = CORNERS[corner]["vdd"]
    deck = [f"race of trip and flag {corner}"] + header(corner)
    deck += [f"vdd vdd 0 {vdd}",
             "ibias vdd ibias 10u",
             "ribias vdd ibias 10meg",
             f"vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 3n 12.5n)",
             "rclk clks clkin 50",
             "xbclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4",
             "vclr clr 0 0",
             "vlow low 0 0",
             f"vinp srcp 0 dc {VCM_V}",
             f"vinn srcn 0 dc {VCM_V}",
             "rinp srcp inp 100",
             "rinn srcn inn 100",
             f"cinp inp 0 {TOP_PLATE_PF}p",
             f"cinn inn 0 {TOP_PLATE_PF}p",
             "vcal cal_done 0 0"]
    for bit in range(5):
        deck += [f"vcode{bit} cs{bit} 0 dc 0",
                 f"xbc{bit} cs{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_1"]
    deck += ["xcmp inp inn clk outp outn flag xp xn vdd 0 comparator",
             "xdet xp xn clk low clr low ramp en valid meta vdd 0 detector",
             "xdac ibias code0 code1 code2 code3 code4 cal_done en ramp vdd 0 ramp_dac",
             "xflagld 0 0 clk flag clr low rampld enld validld metald vdd 0 detector",
             "xoutp outp 0 0 vdd vdd outpld sky130_fd_sc_hd__inv_1",
             "xoutn outn 0 0 vdd vdd outnld sky130_fd_sc_hd__inv_1",
             "cwflag flag 0 4f",
             ".control", "set num_threads=1",
             "save clk flag xdet.trip",
             f"let half = {vdd / 2}"]
    for index, lsb in enumerate(INPUTS_LSB):
        half = lsb * LSB_V / 2
        deck += [f"alter vinp dc = {VCM_V + half:.7f}",
                 f"alter vinn dc = {VCM_V - half:.7f}",
                 "tran 2p 3.2n",
                 "meas tran tf trig v(clk) val=half rise=1 targ v(flag) val=half rise=1",
                 f"echo decision {index} $&tf",
                 "destroy all"]
    for scaled in (0, 1):
        deck.append(f"alter vcal dc = {vdd * scaled}")
        for code in CODES:
            for bit in range(5):
                deck.append(f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}")
            deck += ["tran 2p 3.2n",
                     "meas tran tt trig v(clk) val=half rise=1 targ v(xdet.trip) val=half rise=1",
                     f"echo trip{scaled} {code} $&tt",
                     "destroy all"]
    deck += [".endc", ".end"]
    return deck


def race_sweep(corner, workdir):
    text = run_ngspice(race_deck(corner), workdir, f"race_{corner}")
    decision = np.array(results(text, "decision", len(INPUTS_LSB))) * 1e9
    trip = np.array(results(text, "trip0", len(CODES))) * 1e9
    scaled = np.array(results(text, "trip1", len(CODES))) * 1e9
    return decision, trip, scaled


# ---- calibration estimate -------------------------------------------------------------
def tau_fit(decision):
    # Least-squares slope of decision time against ln(1 / x), 0.1 to 2 LSB
    inputs = np.array(INPUTS_LSB)
    keep = inputs <= 2
    return -np.polyfit(np.log(inputs[keep]), decision[keep], 1)[0]


def input_at(decision, time):
    order = np.argsort(decision)
    return float(np.exp(np.interp(time, decision[order], np.log(np.array(INPUTS_LSB))[order])))


def calibrate(decision, trip, scaled):
    # The search ends on the lowest code whose trip precedes the flag at the
    # residue; the code then stays and the ratio K comes from cal_done.
    target = float(np.interp(np.log(RESIDUE_LSB), np.log(np.array(INPUTS_LSB))[::-1], decision[::-1]))
    tripping = [code for code in CODES if trip[code] < target]
    if not tripping or tripping[0] == 0:
        return None
    code = tripping[0]
    units = BASE_UNITS + np.array(CODES)
    slope, intercept = np.polyfit(1 / units, trip, 1)
    slope_k = np.polyfit(1 / units, scaled, 1)[0]
    tau = tau_fit(decision)
    s_r = target - intercept
    threshold = input_at(decision, scaled[code])
    step = scaled[code - 1] - scaled[code]
    return code, s_r / tau, slope_k / slope, threshold, step * 1e3, tau * 1e3


# ---- tables --------------------------------------------------------------------------------
def write_tables(corner, decision, trip, scaled):
    settings = CORNERS[corner]
    where = (f"{settings['process']} {settings['vdd']} V {settings['temp']} C, "
             f"res and cap {settings['rescap']}")
    with open(TABLES / f"window_{corner}.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: clk to trip of detector and ramp_dac driven by the "
                     f"comparator, one decision from the operating point of each code, {where}\n")
        handle.write("# units -, ns, ns; trip_scaled_ns is with cal_done high\n")
        handle.write("code,trip_ns,trip_scaled_ns\n")
        for code in CODES:
            handle.write(f"{code},{trip[code]:.4f},{scaled[code]:.4f}\n")
    with open(TABLES / f"window_decision_{corner}.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: clk to flag of the comparator, inputs on "
                     f"{TOP_PLATE_PF} pF through 100 Ohm, flag loaded by a detector, {where}\n")
        handle.write("# units LSB, ns\n")
        handle.write("input_lsb,decision_ns\n")
        for lsb, time in zip(INPUTS_LSB, decision):
            handle.write(f"{lsb:g},{time:.4f}\n")


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    summary = []
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            decision, trip, scaled = race_sweep(corner, workdir)
            write_tables(corner, decision, trip, scaled)
            if np.any(np.diff(trip) >= 0) or np.any(np.diff(scaled) >= 0):
                sys.exit(f"window_tables.py: trip time is not monotonic in code at {corner}")
            summary.append((corner, calibrate(decision, trip, scaled)))

    with open(TABLES / "window_summary.csv", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: calibration estimate from window_CORNER.csv "
                     f"and window_decision_CORNER.csv, residue {RESIDUE_LSB} LSB, offset-free\n")
        handle.write("# units -, -, -, -, LSB, ps, ps, -\n")
        handle.write("corner,trip_code,sr_tau,ratio_k,threshold_lsb,step_ps,tau_ps,step_tau\n")
        for corner, result in summary:
            if result is None:
                handle.write(f"{corner},,,,,,,\n")
                print(f"{corner:5s}: search leaves the code range")
                continue
            code, sr_tau, ratio, threshold, step, tau = result
            handle.write(f"{corner},{code},{sr_tau:.2f},{ratio:.3f},{threshold:.3f},{step:.1f},"
                         f"{tau:.1f},{step / tau:.2f}\n")
            print(f"{corner:5s}: trip code {code:2d}, S_r/tau {sr_tau:.2f}, K {ratio:.3f}, "
                  f"threshold {threshold:.2f} LSB, step {step:.1f} ps = {step / tau:.2f} tau")


if __name__ == "__main__":
    main()
