#!/usr/bin/env python3
"""Parameters of the channel model from this corner's block simulations, the model against the transistor
channel at max gain, and the calibration through the model with the offset swept past both ends of the DAC."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import BadData, report

ROOT = Path(__file__).resolve().parents[1]
STEP_NS = 2.0
DONE_LIMIT_NS = 20000.0

# A1, the pole and the DAC unit. Each deck holds one A1 core, because ngspice's
# set-up time grows much faster than the number of extracted cores in a deck.
BLOCK_DECK = """A1, pole and DAC unit for the channel model
.include {header}
.include {netlist}
.include {root}/spice/a1_load.sp
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu
vcm vcm 0 0.5
vd vd 0 dc 0 ac 1

* front end: the channel's source, R_P and C_P into A1 on its own bias and load,
* with op-amp 1's virtual grounds as zero-volt sources
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
eip ip vcm vd 0 0.5
ein in vcm vd 0 -0.5
rsp ip inp 200
rsn in inn 200
xpole inp inn pp pn 0 rc_pole
cw_pp pp 0 10f
cw_pn pn 0 10f
vser12 ser12 0 {{vdd}}
vshu12 shu12 0 0
vser3 ser3 0 {{vdd}}
vshu3 shu3 0 0
xa1 vdd 0 vbp pp pn vcm ser12 shu12 ser3 shu3 sp sn a1_core
xload vdd 0 vcm ib_cm sp sn a1_load
vsp sp 0 0.5
vsn sn 0 0.5

* DAC unit: the DAC at code 0 and at code 127, each on its own bias, summing
* nodes held at vcm
xbias_d0 vdd 0 en vbp_d0 ib_op1_d0 ib_op2_d0 ib_cm_d0 ib_dac_d0 ib_op1_q_d0 ib_op2_q_d0 ib_cm_q_d0 ib_dac_q_d0 lofcal_bias
xl1_d0 ib_op1_d0 ib_op1_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2_d0 ib_op2_d0 ib_op2_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl3_d0 ib_cm_d0 ib_cm_d0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdac_d0 vdd 0 ib_dac_d0 0 0 0 0 0 0 0 0 sn_d0 sp_d0 trim_dac
vsp_d0 vcm sp_d0 0
vsn_d0 vcm sn_d0 0
xbias_d127 vdd 0 en vbp_d127 ib_op1_d127 ib_op2_d127 ib_cm_d127 ib_dac_d127 ib_op1_q_d127 ib_op2_q_d127 ib_cm_q_d127 ib_dac_q_d127 lofcal_bias
xl1_d127 ib_op1_d127 ib_op1_d127 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2_d127 ib_op2_d127 ib_op2_d127 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl3_d127 ib_cm_d127 ib_cm_d127 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdac_d127 vdd 0 ib_dac_d127 vdd vdd vdd vdd vdd vdd vdd 0 sn_d127 sp_d127 trim_dac
vsp_d127 vcm sp_d127 0
vsn_d127 vcm sn_d127 0

.control
save vd vdd i(vsp) i(vsn) i(vsp_d0) i(vsn_d0) i(vsp_d127) i(vsn_d127)

* Gm at max gain and the DAC unit
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
echo "block gm_max = $&gm"
let dac_unit = ((i(vsn_d127) - i(vsp_d127))[0] - (i(vsn_d0) - i(vsp_d0))[0])/254
echo "block dac_unit = $&dac_unit"
let supply = v(vdd)[0]
set supply = "$&supply"

* the pole, with A1's own roll-off
ac dec 40 1e4 1e7
let y = i(vsn) - i(vsp)
let y_mag = mag(y)
meas ac y_dc find y_mag at=1e4
let y_pole = y_dc/sqrt(2)
meas ac f_pole when y_mag=y_pole fall=1
echo "block f_pole = $&f_pole"

* the other two settings; the selects are sources, so alter needs no reset
alter vser12 dc = 0
alter vshu12 dc = $supply
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
echo "block gm_mid = $&gm"

alter vser3 dc = 0
alter vshu3 dc = $supply
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
echo "block gm_min = $&gm"
.endc
.end
"""

# The transistor channel at its three gains, and the biquad's transresistance in
# place from the current sources that the channel keeps at its summing nodes
CHANNEL_DECK = """transistor channel and its biquad in place
.include {header}
.include {netlist}
.include {root}/benches/probed.sp
.include {root}/benches/frame_static.sp
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu

.control
save vd outp outn

* max gain
dc vd -1e-3 1e-3 2e-3
let gain = ((v(outp) - v(outn))[1] - (v(outp) - v(outn))[0])/2e-3
echo "channel gain_max = $&gain"
ac dec 40 1e4 1e7
let g = db(v(outp) - v(outn))
meas ac g30 find g at=1e4
meas ac g30_5mhz find g at=5e6
let g_3db = g30 - 3
meas ac f3db when g=g_3db fall=1
echo "channel gain_max_db = $&g30"
echo "channel f3db = $&f3db"
echo "channel atten_5mhz_db = $&g30_5mhz"

* biquad: A1's input at rest, a differential current of 1 A into the summing
* nodes, I_n - I_p
alter @vd[acmag]=0
alter @i.xchan.xpath.iprcmp[acmag]=0.5
alter @i.xchan.xpath.iprcmp[acphase]=180
alter @i.xchan.xpath.iprcmn[acmag]=0.5
ac dec 40 1e4 1e7
let rt = v(outp) - v(outn)
let rt_mag = mag(rt)
let rt_phase = 180/pi*cph(rt)
let rt_re = real(rt)
meas ac rt_dc find rt_mag at=1e4
meas ac rt_sign find rt_re at=1e4
meas ac f0 when rt_phase=-90
meas ac rt_f0 find rt_mag at=f0
let q = rt_f0/rt_dc
echo "block rt = $&rt_dc"
echo "block rt_sign = $&rt_sign"
echo "block f0 = $&f0"
echo "block q = $&q"

* the other two settings, at DC
alter vsel12 dc = 0
dc vd -1e-3 1e-3 2e-3
let gain = ((v(outp) - v(outn))[1] - (v(outp) - v(outn))[0])/2e-3
echo "channel gain_mid = $&gain"
alter vsel3 dc = 0
dc vd -1e-3 1e-3 2e-3
let gain = ((v(outp) - v(outn))[1] - (v(outp) - v(outn))[0])/2e-3
echo "channel gain_min = $&gain"
.endc
.end
"""

BLOCK_NAMES = ("dac_unit", "gm_max", "gm_mid", "gm_min", "f_pole")
BIQUAD_NAMES = ("rt", "rt_sign", "f0", "q")
CHANNEL_NAMES = ("gain_max", "gain_mid", "gain_min", "gain_max_db", "f3db", "atten_5mhz_db")


def echoed(log, prefix, names):
    """{name: value} from the lines 'PREFIX NAME = VALUE' that the deck echoes; every name must be there once."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 1 and fields[0] == prefix:
            if len(fields) != 4 or fields[2] != "=":
                raise BadData(f"garbled line: {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise BadData(f"garbled line: {line!r}") from None
            if not math.isfinite(value) or fields[1] in found:
                raise BadData(f"bad or repeated value: {line!r}")
            found[fields[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BadData(f"no {prefix} figure {', '.join(missing)} in the log")
    return found


def model_parameters(block):
    """The model's parameters from the block figures. Each pair's Gm is the difference of two settings."""
    if block["rt_sign"] <= 0:
        raise BadData(f"the biquad's transresistance has the wrong sign ({block['rt_sign']:g})")
    if not block["gm_max"] > block["gm_mid"] > block["gm_min"] > 0:
        raise BadData(f"the Gm settings are out of order: {block['gm_max']:g}, {block['gm_mid']:g}, {block['gm_min']:g}")
    if block["dac_unit"] <= 0:
        raise BadData(f"the DAC unit is {block['dac_unit']:g}, not positive")
    return {
        "STEP_NS": STEP_NS,
        "F_POLE": block["f_pole"],
        "GM12": block["gm_max"] - block["gm_mid"],
        "GM3": block["gm_mid"] - block["gm_min"],
        "GM1": block["gm_min"],
        "RT": block["rt"],
        "F0": block["f0"],
        "Q": block["q"],
        "I_UNIT": block["dac_unit"],
        # the corner's comparator is symmetric, and its mismatch belongs to the channel's mismatch run
        "CMP_OFFSET": 0.0,
    }


def parameter_file(parameters):
    lines = ["// Model parameters from this corner's block simulations, written by benches/model.py"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def gain_figures(log):
    """Gains at the three settings, and the -3 dB frequency and attenuation at 5 MHz at max gain."""
    found = echoed(log, "gain", ("max", "mid", "min"))
    if "end" not in log.split():
        raise BadData("the gain testbench did not finish")
    response = []
    for line in log.splitlines():
        if line.startswith("response"):
            fields = line.split()
            try:
                response.append((float(fields[1]), float(fields[2])))
            except (IndexError, ValueError):
                raise BadData(f"garbled line: {line!r}") from None
            if len(fields) != 3:
                raise BadData(f"garbled line: {line!r}")
    if len(response) < 2:
        raise BadData("the gain testbench printed no response")
    gains = [found[name] for name in ("max", "mid", "min")]
    if min(gains) <= 0:
        raise BadData(f"a gain is not positive: {gains}")
    reference = gains[0]
    return {
        "gain_max_db": 20 * math.log10(gains[0]),
        "gain_mid_db": 20 * math.log10(gains[1]),
        "gain_min_db": 20 * math.log10(gains[2]),
        "f3db": frequency_at(response, reference / math.sqrt(2)),
        "atten_5mhz_db": 20 * math.log10(reference / gain_at(response, 5e6)),
    }


def frequency_at(response, level):
    """First frequency at which the gain falls through level, interpolated on a log frequency axis."""
    for (f0, g0), (f1, g1) in zip(response, response[1:]):
        if g0 >= level > g1:
            fraction = (g0 - level) / (g0 - g1)
            return f0 * (f1 / f0) ** fraction
    raise BadData(f"the response never falls through {level:g}")


def gain_at(response, frequency):
    for (f0, g0), (f1, g1) in zip(response, response[1:]):
        if f0 <= frequency <= f1:
            fraction = math.log(frequency / f0) / math.log(f1 / f0)
            return g0 + (g1 - g0) * fraction
    raise BadData(f"{frequency:g} Hz is outside the response")


def sweep_figures(log, parameters, done_limit_ns=DONE_LIMIT_NS):
    """Each calibration of the sweep against its offset. Inside the DAC's range (up to one unit past the end
    codes) the residual must be within half a code step, one unit, plus the comparator's offset, both input-
    referred; past it the search must end at the end code on the offset's side. Every calibration must be done
    within the limit and end with cal low and the gain at 30 dB."""
    gm = parameters["GM12"] + parameters["GM3"] + parameters["GM1"]
    gain = gm * parameters["RT"]
    unit = parameters["I_UNIT"]
    tolerance = unit / gm + abs(parameters["CMP_OFFSET"]) / gain
    rows = {}
    for line in log.splitlines():
        if not line.startswith("sweep "):
            continue
        fields = line.split()
        if len(fields) != 9:
            raise BadData(f"garbled line: {line!r}")
        try:
            index, offset, code, done = int(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])
            vout = float(fields[5])
        except ValueError:
            raise BadData(f"garbled line: {line!r}") from None
        if not all(field in ("0", "1") for field in fields[6:]):
            raise BadData(f"garbled line: {line!r}")
        if index in rows:
            raise BadData(f"offset {index} twice")
        rows[index] = (offset, code, done, vout, fields[6:] == ["0", "1", "1"])
    if "end" not in log.split():
        raise BadData("the sweep testbench did not finish")
    if not rows or sorted(rows) != list(range(len(rows))):
        raise BadData("the sweep's offsets are missing or out of sequence")

    failures, misses, worst, done_max = 0, [], 0.0, 0.0
    for index in sorted(rows):
        offset, code, done, vout, settled = rows[index]
        residual = vout / gain
        inside = abs(offset) <= 128 * unit
        problems = []
        if done < 0 or done > done_limit_ns:
            problems.append(f"done at {done:g} ns")
        if not settled:
            problems.append("cal or the gain selects wrong at the end")
        if inside and abs(residual) > tolerance * (1 + 1e-6):
            problems.append(f"residual {residual * 1e6:.1f} uV beyond {tolerance * 1e6:.1f} uV")
        if not inside and code != (127 if offset > 0 else 0):
            problems.append(f"code {code} past the range")
        if inside and abs(residual) > abs(worst):
            worst = residual
        done_max = max(done_max, done)
        if problems:
            failures += 1
            misses.append(f"offset {offset / gm * 1e3:+.2f} mV: " + ", ".join(problems))
    return {
        "sweep_offsets": len(rows),
        "sweep_failures": failures,
        "sweep_residual_uv": worst * 1e6,
        "sweep_tolerance_uv": tolerance * 1e6,
        "sweep_done_us": done_max / 1e3,
    }, misses


def run_checked(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BadData(f"{command[0]} failed; see {folder / log_name}")
    return done.stdout


def spice(deck_text, folder, name):
    """Run one deck, failing on any ngspice error, and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                     root=ROOT))
    log = run_checked(["ngspice", "-b", str(deck)], folder, f"{name}.log")
    if re.search(r"(?mi)^(error|.*simulation\(s\) aborted|.*cannot alter)", (folder / f"{name}.log").read_text()):
        raise BadData(f"ngspice failed; see {folder / f'{name}.log'}")
    return log


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # block simulations and the transistor channel
    block_log = spice(BLOCK_DECK, folder, "model_blocks")
    channel_log = spice(CHANNEL_DECK, folder, "model_channel")
    block = {**echoed(block_log, "block", BLOCK_NAMES), **echoed(channel_log, "block", BIQUAD_NAMES)}
    channel = echoed(channel_log, "channel", CHANNEL_NAMES)
    parameters = model_parameters(block)
    (folder / "model_params.svh").write_text(parameter_file(parameters))

    # the model at the three settings and over frequency
    sources = [str(ROOT / "rtl/lofcal_channel_model.sv")]
    run_checked(["iverilog", "-g2012", "-I", str(folder), "-o", "model_gain.vvp",
                 str(ROOT / "benches/model_gain_tb.sv"), *sources], folder, "model_gain_build.log")
    model = gain_figures(run_checked(["vvp", "-n", "model_gain.vvp"], folder, "model_gain.log"))

    # calibration through the model with the logic
    run_checked(["iverilog", "-g2012", "-I", str(folder), "-o", "model_sweep.vvp",
                 str(ROOT / "benches/model_sweep_tb.sv"), *sources, str(ROOT / "rtl/lofcal_ctrl.sv")],
                folder, "model_sweep_build.log")
    sweep, misses = sweep_figures(run_checked(["vvp", "-n", "model_sweep.vvp"], folder, "model_sweep.log"),
                                  parameters)
    for miss in misses:
        print(f"sweep miss: {miss}")

    return {
        "gain_error_db": abs(model["gain_max_db"] - channel["gain_max_db"]),
        "model_gain_db": model["gain_max_db"],
        "chan_gain_db": channel["gain_max_db"],
        "model_step1_db": model["gain_max_db"] - model["gain_mid_db"],
        "chan_step1_db": 20 * math.log10(channel["gain_max"] / channel["gain_mid"]),
        "model_step2_db": model["gain_mid_db"] - model["gain_min_db"],
        "chan_step2_db": 20 * math.log10(channel["gain_mid"] / channel["gain_min"]),
        "model_f3db_mhz": model["f3db"] / 1e6,
        "chan_f3db_mhz": channel["f3db"] / 1e6,
        "model_atten_5mhz_db": model["atten_5mhz_db"],
        "chan_atten_5mhz_db": channel["gain_max_db"] - channel["atten_5mhz_db"],
        "gm_max_us": block["gm_max"] * 1e6,
        "f_pole_mhz": block["f_pole"] / 1e6,
        "f0_mhz": block["f0"] / 1e6,
        "q": block["q"],
        "rt_kohm": block["rt"] / 1e3,
        "dac_unit_na": block["dac_unit"] * 1e9,
        **sweep,
    }


if __name__ == "__main__":
    sys.exit(report(run, (OSError,)))
