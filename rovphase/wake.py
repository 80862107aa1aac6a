"""Wake run: the settling run's transistor blocks with the control logic itself, through ngspice's d_cosim.

The logic is reset with standby high, waits for the bias, takes the band and preset codes through its register
port, and wakes when standby falls. The oscillator and dividers are behavioural."""

import subprocess
from pathlib import Path

import numpy as np

from rovphase import measure, settling, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "rovphase_ctrl.sv", ROOT / "benches" / "wake" / "ctrl_cosim.sv"]
INPUTS = ["clk_ctrl", "rst_n", "standby", "fb_cnt", "cmp_out", *(f"reg_addr{bit}" for bit in (3, 2, 1, 0)),
          *(f"reg_wdata{bit}" for bit in range(7, -1, -1)), "reg_we"]
OUTPUTS = ["bias_en", "ring_en", "div_rst", *(f"band{bit}" for bit in (3, 2, 1, 0)),
           *(f"preset{bit}" for bit in (3, 2, 1, 0)), "hold", "cp_en", "locked", "cal_fail",
           *(f"reg_rdata{bit}" for bit in range(7, -1, -1))]
# control inputs of the analog blocks, each driven through a kit buffer as by the logic's own output cells
DRIVEN = ["bias_en", "div_rst", *(f"preset{bit}" for bit in range(4)), "hold", "cp_en"]
ADDRESS = {"band": 2, "preset": 3}
EDGE = 100e-12


def compile_logic(folder):
    """The logic and its d_cosim wrapper, compiled by Icarus into folder/ctrl_cosim.vvp."""
    target = Path(folder) / "ctrl_cosim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", str(target), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")
    return target


def steps(events, vdd, start=0):
    """PWL text of a logic level that takes the given (time, level) steps with EDGE transitions."""
    points, level = [(0.0, start)], start
    for time, value in sorted(events):
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return " ".join(f"{time:.6e} {vdd * value:g}" for time, value in points)


def writes(pairs, first, spacing):
    """Register writes as level steps of each port bit: each write holds its address and data for two clk_ctrl
    cycles, from a reference falling edge, so that one clk_ctrl rising edge samples it whatever the divider's
    phase."""
    events = {name: [] for name in INPUTS[5:]}
    for index, (address, data) in enumerate(pairs):
        begin, end = first + index * spacing, first + index * spacing + 2 * 2 * settling.PERIOD
        for bit in range(4):
            events[f"reg_addr{bit}"] += [(begin, address >> bit & 1), (end, 0)]
        for bit in range(8):
            events[f"reg_wdata{bit}"] += [(begin, data >> bit & 1), (end, 0)]
        events["reg_we"] += [(begin, 1), (end, 0)]
    return events


def deck(band, tap, points, delay, vdd, release, wake, tstop, gate, step=100e-12, vvp="ctrl_cosim.vvp", state=""):
    """The wake deck: reset released at release, band and preset written after it, standby falling at wake. state
    holds further .ic lines (the loop filter's capacitors at the tap).

    The supplies ramp up with the logic in reset, which holds bias_en low, so the bias starts through its own
    start-up when reset is released."""
    low, middle, high = points
    ref_delay = 20e-9 - settling.RISE / 2
    falling = ref_delay + settling.PERIOD / 2
    first = falling + settling.PERIOD * np.ceil((release + 16 * settling.PERIOD - falling) / settling.PERIOD)
    events = writes([(ADDRESS["band"], band), (ADDRESS["preset"], tap)], first, 8 * settling.PERIOD)
    events["rst_n"] = [(release, 1)]
    events["standby"] = [(0.0, 1), (wake, 0)]
    sources = "\n".join(f"vstim_{name} stim_{name} 0 pwl({steps(events[name], vdd, 1 if name == 'standby' else 0)})"
                        for name in ["rst_n", "standby", *INPUTS[5:]])
    buffers = "\n".join(f"xbuf_{name} {name} logic_{name} vdd 0 sg13g2_buf_1" for name in DRIVEN)
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    analog_out = " ".join(f"logic_{name}" if name in DRIVEN else f"out_{name}" for name in OUTPUTS)
    bridged = " ".join("rst_n" if name == "rst_n" else name if name in ("clk_ctrl", "fb_cnt", "cmp_out")
                       else f"stim_{name}" for name in INPUTS)
    loads = "\n".join(f"rload_{name} out_{name} 0 1e9" for name in OUTPUTS if name not in DRIVEN)
    start = settling.tap_voltage(tap)
    return f"""
* supplies ramp from zero, because the operating point of the core with the bias off does not converge
vvcc vcc 0 pwl(0 0 2n {{vcc}})
vvdd vdd 0 pwl(0 0 2n {{vdd}})

* reset pin through a kit buffer, as the receiver takes it
xbuf_rst_n rst_n stim_rst_n vdd 0 sg13g2_buf_1

* reference with real edges through an rppd source resistance
vsrc src 0 pulse(0 {vdd} {ref_delay:.6e} {settling.RISE:g} {settling.RISE:g} {settling.PERIOD / 2 - settling.RISE:.6e}
+ {settling.PERIOD:g})
xrsrc src ref_in 0 rppd w=2e-6 l=1.5e-6 b=0 m=1

* stimulus of the logic's pins
{sources}

* the control logic
abridge_in [{bridged}] [{digital_in}] to_logic
.model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
alogic [{digital_in}] [{digital_out}] null rovphase_ctrl
.model rovphase_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
abridge_out [{digital_out}] [{analog_out}] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise=50p t_fall=50p
{buffers}
{loads}

{settling.BLOCKS}

* oscillator and dividers
xosc vdd 0 vctrl div_rst fb oscillator_reset f_low={low:.6e} f_mid={middle:.6e} f_high={high:.6e} delay={delay:.4e}
+ cin={gate:.6g}
cvmid vmid 0 100f

{settling.WIRES}

.ic v(vctrl)={start:.4f} v(xfilter.zero)={start:.4f}
{state}
* as in the settling run, a tight truncation error places the behavioural fb edge
.option method=trap trtol=1 klu
.save v(ref) v(fb) v(vctrl) v(stim_standby) v(div_rst) v(cp_en) v(hold) v(out_locked) v(out_cal_fail)
.tran {step / 2:g} {tstop:.6e} 0 {step:g}

.control
set norefvalue
run
wrdata wake_waves.txt v(ref) v(fb) v(vctrl) v(stim_standby) v(div_rst) v(cp_en) v(hold) v(out_locked) v(out_cal_fail)
let points = length(time)
echo "points = $&points"
.endc
"""


WAVES = ["ref", "fb", "vctrl", "standby", "div_rst", "cp_en", "hold", "locked", "cal_fail"]


def timeline(table, vdd, window=20e-12):
    """Times of the wake: the fall of standby, the changeover (cp_en rising), the rise of locked and the last
    reference edge after the changeover with the phase error outside the window. Raises if any is missing."""
    time = table["time"]
    half = vdd / 2

    def first(name, rising, after):
        edges = measure.rising_edges(time, table[name] if rising else -table[name], half if rising else -half)
        edges = edges[edges > after]
        if edges.size == 0:
            raise measure.MeasurementError(f"{name} does not {'rise' if rising else 'fall'} after "
                                           f"{after * 1e6:.3f} us")
        return float(edges[0])

    wake = first("standby", False, 0.0)
    changeover = first("cp_en", True, wake)
    locked = first("locked", True, changeover)
    if np.any(table["cal_fail"][time > wake] > half):
        raise measure.MeasurementError("cal_fail rose during the wake")
    reference = measure.rising_edges(time, table["ref"], half)
    feedback = measure.rising_edges(time, table["fb"], half)
    edges, errors = measure.phase_errors(reference[reference > changeover], feedback[feedback > changeover])
    outside = edges[np.abs(errors) > window]
    settled = float(outside[-1]) if outside.size else changeover
    if settled >= edges[-1]:
        raise measure.MeasurementError("the phase error is still outside the window at the end of the run")
    return wake, changeover, locked, settled, edges, errors
