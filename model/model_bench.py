"""gc_lpf model against the transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gcfit  # noqa: E402
from gcfit import MeasureError  # noqa: E402
from merge_fingers import MergeError, number  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model/gc_lpf.va"
BIQUAD = ROOT / "ip/gc_biquad.spice"
MAIN_CODE = 32
SPOT_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
GM_LOW = 2.5e-6
GM_HIGH = 14e-6
GM_POINTS = 11
RUN_SECONDS = 900


def progress(text):
    print(f"model: {text}", flush=True)


def spice_number(text):
    try:
        return number(text)
    except MergeError as error:
        raise MeasureError(str(error)) from error


def node_parts(path=BIQUAD):
    """The capacitor array size and fixed capacitance on one side of nodes X and Y."""
    parts = {"x": {"cmim": None, "fixed": 0.0}, "y": {"cmim": None, "fixed": 0.0}}
    sides = {"xp": "x", "outp": "y"}
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        words = line.split(";")[0].split()
        if len(words) < 4 or words[0].startswith(("*", ".", "+")):
            continue
        node = words[1].lower()
        if node not in sides or words[2].lower() != "vss":
            continue
        part = parts[sides[node]]
        if words[0].upper().startswith("C"):
            part["fixed"] += spice_number(words[3])
        elif words[3].lower() == "cap_cmim":
            # The blocks deck measures one array a node, so a second one must stop the fit
            # rather than leave its capacitance out.
            if part["cmim"] is not None:
                raise MeasureError(f"{path}: line {number} is a second cap_cmim on node {words[1]}")
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in size or "l" not in size:
                raise MeasureError(f"{path}: line {number} gives no w and l for its cap_cmim")
            part["cmim"] = (size["w"], size["l"])
    for side, part in parts.items():
        if part["cmim"] is None:
            raise MeasureError(f"{path}: no cap_cmim found on node {side.upper()}")
    return parts


def write_spiceinit(folder, header):
    """Load the kit's compact models, found next to the model libraries of the header."""
    text = Path(header).read_text(encoding="ascii")
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{header}: no model library line")
    osdi = sorted(Path(match.group(1), "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError(f"no compiled models in {match.group(1)}/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n", encoding="ascii")


def blocks_deck(header, netlist, parts, gm_currents):
    cmim = [("c2", *parts["x"]["cmim"]), ("c1", *parts["y"]["cmim"])]
    lines = [
        "guaranteedcutoff model fit: gc_ota, gc_idac and the node loads",
        f".include {header}",
        f".include {netlist}",
        ".options method=gear",
        "",
        "* supply, enable and common mode",
        "VVDDA vdda 0 {vdd}",
        "VEN en 0 {vdd}",
        "VCM vcm 0 0.9",
        "",
        "* bias, with the DAC reference into the DAC as in the filter",
        "Xbias vdda 0 en ib ib2 ib3 ib4 iy iy2 iy3 iy4 vcasn vcasp icmx icmy icmm iref gc_bias",
        "",
        "* core with its I_X from an ideal sink, outputs held",
        "Vinp inp 0 dc 0.9 ac 0.5",
        "Vinn inn 0 dc 0.9 ac 0.5 180",
        "Voutp outp 0 dc 0.9 ac 0",
        "Voutn outn 0 dc 0.9 ac 0 180",
        f"IIX ix 0 dc {gm_currents[0]:.6e}",
        "Xcore vdda 0 en inp inn outp outn ix ib iy vcasn vcasp gp1 gp2 gn1 gn2 gc_ota",
        "Vpairp pairp 0 dc 0.9 ac 0",
        "Vpairn pairn 0 dc 0.9 ac 0 180",
        "Xpair vdda 0 gp1 gp2 gn1 gn2 vcasn vcasp pairp pairn gc_outpair",
        "",
        "* disabled core, as core B0 once core M has its place",
        "Voffinp offinp 0 dc 0.9 ac 0",
        "Voffinn offinn 0 dc 0.9 ac 0 180",
        "Voffoutp offoutp 0 dc 0.9 ac 0",
        "Voffoutn offoutn 0 dc 0.9 ac 0 180",
        "VIXOFF ixoff 0 {vdd - 1.2}",
        "Xoff vdda 0 0 offinp offinn offoutp offoutn ixoff ib2 iy2 vcasn vcasp ogp1 ogp2 ogn1 ogn2 gc_ota",
        "",
        "* common-mode sense inputs, enabled and disabled",
        "Vcmp cmp 0 dc 0.9 ac 0",
        "Vcmn cmn 0 dc 0.9 ac 0 180",
        "Xcm vdda 0 en cmp cmn vcm icmx gc_cmfb",
        "Vcmoffp cmoffp 0 dc 0.9 ac 0",
        "Vcmoffn cmoffn 0 dc 0.9 ac 0 180",
        "Xcmoff vdda 0 0 cmoffp cmoffn vcm icmy gc_cmfb",
        "",
        "* capacitor arrays of nodes X and Y",
    ]
    for name, width, length in cmim:
        lines += [f"V{name} {name} 0 dc 0.9 ac 0", f"X{name} {name} 0 cap_cmim w={width} l={length}"]
    lines += [
        "",
        "* DAC against code, bits at VDDA level",
        "VCODE code 0 0",
        "BB5 b5 0 v = {vdd}*floor(v(code)/32 + 0.01)",
        "BB4 b4 0 v = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))",
        "BB3 b3 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))",
        "BB2 b2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))",
        "BB1 b1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))",
        "BB0 b0 0 v = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))",
        "Xdac vdda 0 en iref b5 b4 b3 b2 b1 b0 dac1 dac2 dac3 dac4 gc_idac",
    ]
    for k in range(1, 5):
        lines += [f"VM{k} pin{k} dac{k} 0", f"XMD{k} pin{k} pin{k} vdda vdda sg13_hv_pmos w=6.5u l=3u ng=2"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", ""]

    lines.append("echo \"model fit: gm of gc_ota against I_X\"")
    for k, current in enumerate(gm_currents):
        lines += [
            f"alter IIX dc = {current:.6e}",
            "ac dec 20 1k 10meg",
            "let gm = (i(Voutp) - i(Voutn))/2",
            "let gm_re = real(gm)",
            "let gm_im = imag(gm)",
            f"wrdata gm_{k} gm_re gm_im",
            "destroy all",
        ]

    lines.append("echo \"model fit: input capacitances\"")
    # Drive both sides in antiphase: the CMFB senses are its outputs too, and their
    # common-mode response must stay out of the differential node capacitance.
    driven = ("Vinp", "Vinn", "Voffinp", "Voffinn", "Vcmp", "Vcmn", "Vcmoffp", "Vcmoffn", "Vc2", "Vc1")
    lines += [f"alter IIX dc = {gm_currents[len(gm_currents) // 2]:.6e}"]
    lines += [f"alter @{source}[acmag] = 1" for source in driven]
    lines += ["ac dec 20 100k 10meg"]
    inputs = {"on": "Vinp", "off": "Voffinp", "cmfb": "Vcmp", "cmfboff": "Vcmoffp", "c2": "Vc2", "c1": "Vc1"}
    vectors = []
    for name, source in inputs.items():
        lines += [f"let {name}_re = -real(i({source}))", f"let {name}_im = -imag(i({source}))"]
        vectors += [f"{name}_re", f"{name}_im"]
    lines += [f"wrdata cap_in {' '.join(vectors)}", "destroy all"]
    lines += [f"alter @{source}[acmag] = 0" for source in driven]

    lines.append("echo \"model fit: output capacitances\"")
    driven = ("Voutp", "Voutn", "Voffoutp", "Voffoutn", "Vpairp", "Vpairn")
    lines += [f"alter @{source}[acmag] = 1" for source in driven]
    lines += ["ac dec 20 100k 10meg"]
    outputs = {"on": "Voutp", "off": "Voffoutp", "pair": "Vpairp"}
    vectors = []
    for name, source in outputs.items():
        lines += [f"let {name}_re = -real(i({source}))", f"let {name}_im = -imag(i({source}))"]
        vectors += [f"{name}_re", f"{name}_im"]
    lines += [f"wrdata cap_out {' '.join(vectors)}", "destroy all"]

    lines.append("echo \"model fit: DAC outputs against code\"")
    lines += ["dc VCODE 0 63 1", "wrdata dac i(VM1) i(VM2) i(VM3) i(VM4)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(header, netlist, codes):
    """The whole transistor filter at forced codes, as the tuning bench runs it."""
    return f"""guaranteedcutoff model comparison: the transistor filter at forced codes
.include {header}
.include {netlist}
.include {ROOT}/ip/gc_analog.spice
.include {ROOT}/ip/gc_biquad.spice
.include {ROOT}/ip/gc_master.spice
.include {ROOT}/benches/forced_filter.spice

.control
set num_threads=1
set wr_singlescale
foreach code {' '.join(str(code) for code in codes)}
  echo "model comparison: transistor filter at code $code"
  alterparam codef=$code
  reset
  * a transient operating point in 10 ns steps, as in the tuning bench
  optran 1 1 1 10n 20u 0
  ac dec 40 100k 100Meg
  let hmag = abs(v(outp) - v(outn))
  wrdata filter_$code hmag
  destroy all
end
.endc
.end
"""


def model_deck(osdi, fit, codes):
    lines = [
        "guaranteedcutoff model comparison: gc_lpf at forced codes",
        "",
        "* input at VCM through the source resistance, as for the transistors",
        "VCMI cmi 0 0.9",
        "VDP dcp cmi dc 0 ac 0.5",
        "VDN dcn cmi dc 0 ac 0.5 180",
        "RINP dcp inp 1k",
        "RINN dcn inn 1k",
        "",
    ]
    parameters = " ".join(f"{name}={fit[name]:.8e}" for name in ("ix_base", "ix_step", "kt", "gm0", "phase_deg", "cx", "cy"))
    for code in codes:
        lines += [
            f".model lpf_{code} gc_lpf code={code} {parameters}",
            f"N{code} inp inn outp_{code} outn_{code} cmi 0 lpf_{code}",
            f"CLP{code} outp_{code} 0 0.5p",
            f"CLN{code} outn_{code} 0 0.5p",
            f"RADCP{code} outp_{code} cmi 1.64Meg",
            f"RADCN{code} outn_{code} cmi 1.64Meg",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"pre_osdi {osdi}",
        "echo \"model comparison: gc_lpf\"",
        "ac dec 40 100k 100Meg",
    ]
    for code in codes:
        lines += [f"let hmag_{code} = abs(v(outp_{code}) - v(outn_{code}))", f"wrdata model_{code} hmag_{code}"]
    code = MAIN_CODE if MAIN_CODE in codes else codes[0]
    lines += [
        f"let dc_gain = @n{code}[dc_gain]",
        f"let q_ideal = @n{code}[q]",
        f"let f0_ideal = @n{code}[f0]",
        "echo \"ideal: $&dc_gain $&q_ideal $&f0_ideal\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*run simulation\(s\) aborted)",
                     re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, deck_name, text):
    """Run one deck in the folder, raising on a failed run or an error in its log."""
    deck = folder / deck_name
    deck.write_text(text, encoding="ascii")
    log = deck.with_suffix(".log")
    start = time.monotonic()
    try:
        with open(log, "w", encoding="ascii", errors="replace") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_SECONDS, check=False)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck_name} ran past {RUN_SECONDS} s") from error
    output = log.read_text(encoding="ascii", errors="replace")
    failure = FAILURE.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise MeasureError(f"{deck_name}: {reason} (see {log})")
    progress(f"{deck_name} finished in {time.monotonic() - start:.0f} s")


def compile_model(folder):
    osdi = folder / "gc_lpf.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], cwd=folder,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"OpenVAF failed on {MODEL_SOURCE.name}: {result.stderr.strip()}")
    progress("compiled gc_lpf.va")
    return osdi


def complex_column(table, column):
    return table[:, column] + 1j * table[:, column + 1]


def fit_blocks(folder, gm_currents, parts):
    """Model parameters from the block runs."""
    fit = {}

    # DAC line from the mean of its four outputs
    dac = gcfit.read_table(folder / "dac", 5)
    codes = dac[:, 0]
    current = np.mean(np.abs(dac[:, 1:5]), axis=1)
    fit["ix_base"], fit["ix_step"] = gcfit.fit_dac(codes, current)
    fit["dac_line_dev_pct"] = float(np.max(np.abs(current / (fit["ix_base"] + fit["ix_step"] * codes) - 1)) * 100)

    # K_T and the excess phase from the gm sweep
    gm_low = []
    phases = []
    for k in range(len(gm_currents)):
        table = gcfit.read_table(folder / f"gm_{k}", 3)
        gm = complex_column(table, 1)
        if gm[0].real <= 0:
            raise MeasureError(f"gm_{k}: gm is not positive at the lowest frequency")
        gm_low.append(abs(gm[0]))
        phases.append(gcfit.excess_phase_deg(table[:, 0], gm))
    ix_main = fit["ix_base"] + fit["ix_step"] * MAIN_CODE
    ix_range = (fit["ix_base"], fit["ix_base"] + 63 * fit["ix_step"])
    fit["kt"], fit["gm0"], fit["gm_line_dev"] = gcfit.fit_gm_line(gm_currents, gm_low, ix_range)
    fit["kt_spread"] = gcfit.kt_spread(gm_currents, gm_low, ix_range)
    fit["phase_deg"] = float(np.interp(ix_main, gm_currents, phases))

    # node capacitance, one side
    inputs = gcfit.read_table(folder / "cap_in", 13)
    outputs = gcfit.read_table(folder / "cap_out", 7)
    freq_in, freq_out = inputs[:, 0], outputs[:, 0]
    cap = {}
    for k, name in enumerate(("in_on", "in_off", "cmfb", "cmfb_off", "c2", "c1")):
        cap[name] = gcfit.capacitance(freq_in, complex_column(inputs, 1 + 2 * k))
    for k, name in enumerate(("out_on", "out_off", "out_pair")):
        cap[name] = gcfit.capacitance(freq_out, complex_column(outputs, 1 + 2 * k))
    # node X: gm_A and gm_C outputs, core B0 and core M inputs, its CMFB sense
    fit["cx"] = (cap["c2"] + parts["x"]["fixed"] + 2 * cap["out_on"] + cap["in_off"] + cap["in_on"]
                 + cap["cmfb"])
    # node Y: core B0 and core M outputs, gm_C inputs and second legs, both CMFB senses
    fit["cy"] = (cap["c1"] + parts["y"]["fixed"] + cap["out_off"] + cap["out_on"] + cap["in_on"]
                 + cap["out_pair"] + cap["cmfb"] + cap["cmfb_off"])
    fit["cmim_x"], fit["cmim_y"] = cap["c2"], cap["c1"]
    return fit


def read_ideal(log):
    """DC gain, Q and pole frequency that the model computes from its own parameters."""
    match = re.search(r"^ideal: (\S+) (\S+) (\S+)$", log.read_text(encoding="ascii", errors="replace"), re.MULTILINE)
    if not match:
        raise MeasureError(f"{log}: the model's ideal figures are missing")
    values = [float(value) for value in match.groups()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"{log}: the model's ideal figures are garbled")
    return values


def model_f3db(folder, code):
    table = gcfit.read_table(folder / f"model_{code}", 2)
    return gcfit.f3db(table[:, 0], table[:, 1])


def filter_f3db(folder, code):
    table = gcfit.read_table(folder / f"filter_{code}", 2)
    return gcfit.f3db(table[:, 0], table[:, 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", action="store_true",
                        help="every code on the model and eight on the transistors, into tuning.csv")
    arguments = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this bench through signoff") from error
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"corner {corner}, runs in {folder}")

    # decks and the model
    write_spiceinit(folder, header)
    parts = node_parts()
    gm_currents = list(np.linspace(GM_LOW, GM_HIGH, GM_POINTS))
    osdi = compile_model(folder)
    filter_codes = tuple(sorted({*SPOT_CODES, MAIN_CODE})) if arguments.tuning else (MAIN_CODE,)
    model_codes = tuple(range(64)) if arguments.tuning else (MAIN_CODE,)

    # block runs and the transistor filter, two at once
    progress("block runs and the transistor filter")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_ngspice, folder, "blocks.sp", blocks_deck(header, netlist, parts, gm_currents)),
                pool.submit(run_ngspice, folder, "filter.sp", filter_deck(header, netlist, filter_codes))]
        for job in jobs:
            job.result()

    # fit, then the model
    fit = fit_blocks(folder, gm_currents, parts)
    progress(f"fitted K_T {fit['kt']:.4f} uS/uA and gm_0 {1e6 * fit['gm0']:.3f} uS over the codes "
             f"({100 * fit['kt_spread']:.2f}% change of gm/I_X, line within {100 * fit['gm_line_dev']:.2f}%), "
             f"I_X {1e6 * fit['ix_base']:.4f} uA plus {1e9 * fit['ix_step']:.3f} nA a code")
    run_ngspice(folder, "model.sp", model_deck(osdi, fit, model_codes))
    ideal = read_ideal(folder / "model.log")

    # compare at the main code
    f_model = model_f3db(folder, MAIN_CODE)
    f_transistor = filter_f3db(folder, MAIN_CODE)
    error = gcfit.error_pct(f_model, f_transistor)
    ix_main = fit["ix_base"] + fit["ix_step"] * MAIN_CODE

    print(f"kt_us_per_ua = {fit['kt']:.5f}")
    print(f"kt_spread_pct = {100 * fit['kt_spread']:.3f}")
    print(f"excess_phase_deg = {fit['phase_deg']:.4f}")
    print(f"ix_base_ua = {1e6 * fit['ix_base']:.5f}")
    print(f"ix_step_na = {1e9 * fit['ix_step']:.4f}")
    print(f"dac_line_dev_pct = {fit['dac_line_dev_pct']:.4f}")
    print(f"ix_code32_ua = {1e6 * ix_main:.5f}")
    print(f"gm0_us = {1e6 * fit['gm0']:.5f}")
    print(f"gm_line_dev_pct = {100 * fit['gm_line_dev']:.4f}")
    print(f"gm_code32_us = {1e6 * (fit['kt'] * ix_main + fit['gm0']):.4f}")
    print(f"cmim_x_pf = {1e12 * fit['cmim_x']:.5f}")
    print(f"cmim_y_pf = {1e12 * fit['cmim_y']:.5f}")
    print(f"cx_pf = {1e12 * fit['cx']:.5f}")
    print(f"cy_pf = {1e12 * fit['cy']:.5f}")
    print(f"dc_gain_ideal = {ideal[0]:.5f}")
    print(f"q_ideal = {ideal[1]:.5f}")
    print(f"f0_ideal_mhz = {ideal[2] / 1e6:.5f}")
    print(f"f3db_model_mhz = {f_model / 1e6:.5f}")
    print(f"f3db_transistor_mhz = {f_transistor / 1e6:.5f}")
    print(f"f3db_error_pct = {error:.4f}")

    if arguments.tuning:
        write_tuning(folder, corner, model_codes, filter_codes)


def write_tuning(folder, corner, model_codes, filter_codes):
    rows = ["corner,code,f3db_model_hz,f3db_transistor_hz"]
    worst = 0.0
    for code in model_codes:
        model = model_f3db(folder, code)
        transistor = ""
        if code in filter_codes:
            measured = filter_f3db(folder, code)
            worst = max(worst, gcfit.error_pct(model, measured))
            transistor = f"{measured:.6e}"
        rows.append(f"{corner},{code},{model:.6e},{transistor}")
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n", encoding="ascii")
    progress(f"wrote {folder / 'tuning.csv'}")
    print(f"tuning_error_max_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", flush=True)
        raise SystemExit(1) from error
