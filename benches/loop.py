#!/usr/bin/env python3
"""Loop figures at one corner: block measurements, the model, the jitter estimate from device noise and simulated
sensitivities, and the reference spur (loop), or the settling run with the behavioural oscillator and ten reference
cycles of the whole transistor core in its place (lock)."""

import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ring  # noqa: E402
from rovphase import band_step, decks, isf, measure, noise, relock, settling, sources, spice, spur, start, wake  # noqa: E402
from rovphase.model import Loop  # noqa: E402

TARGET = 2.5e9
N = 16
F_REF = 156.25e6
CODES = range(16)
TUNES = (0.4, 0.6, 0.8)
# the ring and divider run regularly from about 5 ns after the kick
RUNNING = 5e-9
WAIT = 20e-9
# the settling run lasts until the model has settled inside this window and held the lock count, because the
# transistors undershoot a few ps further than the model and carry a few ps of static offset
GUARD = 15e-12
# largest offset of the whole core's ring from 2.5 GHz at the start of the check run, and the probe runs that may
# be spent on reaching it
CORE_TOLERANCE = 0.001
CORE_STEPS = 3
# phase error at the changeover after a wake: the first fb edge lags by the release path and the divider (0.83 ns in
# the wake run at tt), and the divider's retiming moves it by up to one of its input cycles (0.8 ns)
START_ERRORS = (-0.8e-9, 1.6e-9)
# preset taps that the search holds, each for half of a count window
SEARCH_TAPS = (7, 8)
# the reference clock's phase noise floor, an input condition of the jitter estimate
REFERENCE_FLOOR = -150
# the phase-noise record spans the integration range with a decade either side
RECORD = (1e5, 1e9)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def frequencies(corner, state, runs, session=None):
    """Ring frequency for each (band code, vctrl) pair, and the CPU seconds. The runs share an ngspice session, the
    one given or one of their own."""
    if session is None:
        with spice.RingSession(corner, state) as session:
            return frequencies(corner, state, runs, session)
    found, seconds, period = [], 0.0, 1 / TARGET
    for code, tune in runs:
        frequency, _, spent = spice.frequency_run(corner, code, tune, state, period, ladder=session.shape.ladder,
                                                  held=session.shape.held, session=session)
        found.append(frequency)
        seconds += spent
        period = 1 / frequency
    return np.array(found), seconds


def pump_and_filter(corner, state):
    both = start.for_instance(state, "xbias_up") + start.for_instance(state, "xbias_dn")
    values, _, seconds = spice.run(corner, "pump_currents", decks.pump_currents(both), levels=[])
    icp = (values["icp_up"] + values["icp_dn"]) / 2
    if not 1e-6 < icp < 1e-3 or abs(values["icp_up"] - values["icp_dn"]) > 0.1 * icp:
        raise spice.SimulationError(f"pump currents {values['icp_up']:.3g} and {values['icp_dn']:.3g} A are not a pump's")
    _, _, more = spice.run(corner, "filter_admittance", decks.filter_admittance(), levels=[])
    table = np.loadtxt(corner.folder / "filter_admittance.txt", ndmin=2)
    omega = 2 * np.pi * table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 3]

    def mismatch(guess):
        r, c1, c2 = np.exp(guess)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        scale = np.abs(admittance)
        return np.concatenate([(model.real - admittance.real) / scale, (model.imag - admittance.imag) / scale])

    fit = least_squares(mismatch, np.log([8e3, 45e-12, 1.5e-12]), xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(fit.fun)) > 0.05:
        raise spice.SimulationError("the loop filter does not fit R in series with C1, and C2")
    return icp, (r, c1, c2), seconds + more


def fine_gate(corner, state, volts, vmid):
    """Capacitance of ring_tune's fine pair on vctrl at volts against vmid, which sits beside the loop filter's C2."""
    held = spice.held_vmid(corner.netlist.read_text(), vmid)
    values, _, _ = spice.run(corner, "fine_gate", decks.fine_gate(state, volts, held), levels=[])
    gate = values.get("gate_f", float("nan"))
    if not (math.isfinite(gate) and 1e-15 < gate < 5e-12):
        raise spice.SimulationError(f"a fine pair gate of {gate} F on vctrl")
    return gate


def loop_mode(corner):
    runs = [(code, tune) for code in CODES for tune in (0.4, 0.8)]
    state = start.bias_state(corner)
    # vmid held at the level of the ladder deck's operating point
    with spice.RingSession(corner, state, probes=("vmid",)) as ladder:
        vmid = ladder.vmid()
        held = spice.held_vmid(corner.netlist.read_text(), vmid)
    with spice.RingSession(corner, state, ladder=False, held=held) as session:
        found, _ = frequencies(corner, state, runs, session)
    low, high = found[0::2], found[1::2]
    gains = (high - low) / 0.4
    np.savetxt(corner.folder / "tuning_table.txt", np.column_stack([[code for code, _ in runs], [tune for _, tune in runs],
               found]), header="code vctrl_v frequency_hz", comments="")
    icp, (r, c1, c2), _ = pump_and_filter(corner, state)

    holding = [code for code in CODES if low[code] <= TARGET <= high[code]]
    if not holding:
        raise spice.SimulationError("no band holds 2.5 GHz")
    centre = min(holding, key=lambda code: abs((low[code] + high[code]) / 2 - TARGET))
    volts = TUNES[0] + (TARGET - low[centre]) / gains[centre]
    # the fine pair's gate, taken at the centre band's lock voltage for every band, sits on vctrl beside C2
    gate = fine_gate(corner, state, volts, vmid)
    c2 += gate
    chosen = {int(np.argmax(gains)), int(np.argmin(gains)), centre}
    margins, bandwidths = [], []
    for code in sorted(chosen):
        loop = Loop(icp=icp, kvco=gains[code], r=r, c1=c1, c2=c2, n=N, f_ref=F_REF)
        margins.append(loop.phase_margin())
        bandwidths.append(loop.bandwidth())
        print(f"band {code}: kvco {gains[code] / 1e6:.0f} MHz/V, margin {margins[-1]:.1f} deg, "
              f"bandwidth {bandwidths[-1] / 1e6:.2f} MHz", file=sys.stderr)

    relock_us, coldstart_us, found = wake_times(corner, state, low, high, icp, (r, c1, c2))

    # jitter and spur at the centre band's lock voltage
    loop = Loop(icp=icp, kvco=gains[centre], r=r, c1=c1, c2=c2, n=N, f_ref=F_REF)
    ripple = spur.measure(corner, state, volts, icp, gate)
    estimate = jitter(corner, state, centre, volts, vmid, loop, ripple)

    figure("phase_margin_deg", measure.worst(margins, largest=False))
    figure("bandwidth_mhz", measure.worst(bandwidths) / 1e6)
    figure("kvco_mhzv", gains[centre] / 1e6)
    figure("kvco_max_mhzv", gains.max() / 1e6)
    figure("kvco_min_mhzv", gains.min() / 1e6)
    figure("icp_ua", icp * 1e6)
    figure("filter_r_kohm", r / 1e3)
    figure("filter_c1_pf", c1 * 1e12)
    figure("filter_c2_pf", (c2 - gate) * 1e12)
    figure("fine_gate_pf", gate * 1e12)
    figure("relock_us", relock_us * 1e6)
    figure("search_band", found.kept)
    figure("search_count", found.count)
    figure("search_code_at_changeover", found.code)
    figure("search_drift_ps", found.drift * 1e12)
    figure("search_locks", int(coldstart_us is not None))
    if coldstart_us is not None:
        figure("coldstart_us", coldstart_us * 1e6)
    for name, value in estimate.items():
        figure(name, value)
    figure("spur_dbc", spur.spur_dbc(gains[centre], ripple.amplitude))
    figure("spur_ripple_uv", ripple.amplitude * 1e6)
    figure("static_offset_ps", ripple.offset * 1e12)


def jitter(corner, state, code, volts, vmid, loop, ripple):
    """Integrated jitter from 1 to 78 MHz and its parts, estimated from device noise and simulated sensitivities:
    the ring's sensitivity from charge kicks and its devices' noise from .noise at the bias points of one cycle,
    high-passed by the loop; the pump's and filter's noise on vctrl, high-passed the same way; the edge noise of the
    receiver, dividers and detector and the reference clock's floor, low-passed; the phase buffers' own edge noise,
    which the loop does not see. Writes phase_noise.txt."""
    print("# jitter: an estimate from device noise (.noise at bias points) and simulated sensitivities (charge "
          "kicks), not from a transient, whose devices are silent", file=sys.stderr)
    ring = isf.ring_noise(corner, state, code, volts, vmid, 1 / TARGET)
    pump = sources.pump_noise(corner, state, volts)
    passive = sources.filter_noise(corner, state, volts)
    edges = sources.edge_noise(corner, state, volts)

    frequencies = noise.grid(*RECORD)
    high, low = noise.shaping(loop, frequencies)
    impedance = np.abs(loop.z(2j * np.pi * frequencies)) ** 2
    rates = {group: noise.resample(ring.frequencies, np.maximum(rate, 1e-40), frequencies)
             for group, rate in ring.rates.items()}
    free = noise.oscillator(sum(rates.values()), frequencies)
    parts = {group.replace(" ", "_"): noise.oscillator(rate, frequencies) * high for group, rate in rates.items()}

    # the pump's white noise flows for its share of a cycle, its slow noise counts with the square of that share
    duty = max(ripple.up_width, ripple.dn_width) * F_REF
    on, off = pump["on"], pump["off"]
    slow = on["flicker"] / on["frequency"]
    rest = np.clip(on["density"] - slow, 0, None)
    current = duty * rest + duty ** 2 * slow + (1 - duty) * off["density"]
    current = np.exp(np.interp(np.log(frequencies), np.log(on["frequency"]), np.log(current)))
    parts["charge_pump"] = noise.from_vctrl(loop, TARGET, frequencies, impedance * current) * high
    filtered = np.exp(np.interp(np.log(frequencies), np.log(passive["frequency"]), np.log(passive["density"])))
    parts["loop_filter"] = noise.from_vctrl(loop, TARGET, frequencies, filtered) * high
    edge = noise.edge_noise(np.hypot(edges["reference"], edges["feedback"]), F_REF)
    parts["receiver_detector_divider"] = np.full_like(frequencies, edge) * low
    parts["reference_clock"] = np.full_like(frequencies, noise.reference_floor(REFERENCE_FLOOR, F_REF)) * low
    # phase buffers' own edges, after the loop, so white edges of the output clock
    buffers = sources.phase_buffer_noise(corner, state, code, volts, vmid)
    parts["phase_buffer"] = np.full_like(frequencies, noise.edge_noise(buffers["sigma"], TARGET))
    total = sum(parts.values())
    names = ["total", "free_running_ring", *parts]
    np.savetxt(corner.folder / "phase_noise.txt", np.column_stack([frequencies, total, free, *parts.values()]),
               header="frequency_hz " + " ".join(names) + " (excess delay in s^2/Hz, estimate from device noise and "
               "simulated sensitivities, loop model at this corner)", comments="")

    ring_groups = [group.replace(" ", "_") for group in isf.GROUPS]
    found = {"jitter_ps": noise.rms(frequencies, total) * 1e12,
             "jitter_ring_ps": noise.rms(frequencies, sum(parts[name] for name in ring_groups)) * 1e12}
    for name in parts:
        if name not in ring_groups:
            found[f"jitter_{name}_ps"] = noise.rms(frequencies, parts[name]) * 1e12
    for name in ring_groups:
        found[f"jitter_ring_{name}_ps"] = noise.rms(frequencies, parts[name]) * 1e12
    found["ring_pn_1mhz_dbc"] = float(noise.phase_noise_dbc(TARGET, np.interp(np.log(1e6), np.log(frequencies), free)))
    found["isf_linearity"] = ring.sensitivity.linearity
    found["isf_residual_pct"] = 100 * ring.sensitivity.residual
    found["isf_line_drift_pct"] = 100 * ring.sensitivity.line_drift
    for line, value in ring.sensitivity.lines.items():
        found[f"isf_{line}_ps_per_fc"] = value * 1e-3
    found["edge_reference_fs"] = edges["reference"] * 1e15
    found["edge_feedback_fs"] = edges["feedback"] * 1e15
    found["edge_phase_buffer_fs"] = buffers["sigma"] * 1e15
    found["pump_duty_pct"] = 100 * duty
    found["noise_cpu_minutes"] = (ring.seconds + pump["on"]["cpu_seconds"] + pump["off"]["cpu_seconds"]
                                  + passive["cpu_seconds"] + edges["cpu_seconds"] + buffers["cpu_seconds"]
                                  + ripple.seconds) / 60
    return found


def preset_levels(corner, state):
    """vctrl held by the preset at each of its codes."""
    values, _, _ = spice.run(corner, "preset_hold", decks.preset_hold(state, corner.vdd), levels=[])
    try:
        return np.array([values[f"held_{code}"] for code in range(decks.TAPS)])
    except KeyError as missing:
        raise spice.SimulationError(f"preset_hold printed no {missing.args[0]}") from None


def wake_times(corner, state, low, high, icp, passives):
    """Relock from standby, each the worst over the bands that hold 2.5 GHz with the lowest and the highest lock
    voltage, the preset error at that voltage of either sign, and the ends of the phase error at the changeover; and
    the band search played on the corner's band settling with the cold start that follows it, which is None when
    the kept band cannot lock."""
    sequence = relock.Sequence.from_rtl(relock.RTL.read_text(), relock.COUNTS)
    held = preset_levels(corner, state)
    gains = (high - low) / (TUNES[2] - TUNES[0])
    volts = TUNES[0] + (TARGET - low) / gains
    holding = [code for code in CODES if TUNES[0] <= volts[code] <= TUNES[2]]
    if not holding:
        raise spice.SimulationError("no band holds 2.5 GHz")

    # the search holds each of the two taps beside vmid for half of every window
    levels = [held[tap] for tap in SEARCH_TAPS]
    searched = np.mean([low + gains * (level - TUNES[0]) for level in levels], axis=0)
    band_settling, _ = band_step.settling(corner, state, sequence)
    found = relock.search(searched, sequence, band_settling)
    print(f"search: band {found.kept}, count {found.count:.2f}, code {found.code:.4f} at the changeover, "
          f"{found.drift * 1e12:.0f} ps of drift after it", file=sys.stderr)

    ends = {min(holding, key=lambda code: volts[code]), max(holding, key=lambda code: volts[code])}
    relocks, coldstarts = [], []
    for code in sorted(ends):
        loop = Loop(icp=icp, kvco=gains[code], r=passives[0], c1=passives[1], c2=passives[2], n=N, f_ref=F_REF)
        error = relock.preset_error(held, volts[code])
        middle = low[code] + gains[code] * (held[decks.TAPS // 2] - TUNES[0]) - TARGET
        for phase in START_ERRORS:
            for sign in (-1, 1):
                relocks.append(relock.relock_time(loop, sequence, phase, sign * gains[code] * error))
            coldstarts.append(relock.coldstart_time(loop, sequence, phase - found.drift, middle))
        print(f"band {code}: lock at {volts[code]:.3f} V, preset error {error * 1e3:.1f} mV, "
              f"relock {max(relocks) * 1e6:.3f} us", file=sys.stderr)
    locks = found.in_range and found.kept in holding
    return measure.worst(relocks), (measure.worst(coldstarts) if locks else None), found


def pick_band_and_tap(corner, state):
    """Band nearest 2.5 GHz at vmid, its frequencies at vctrl 0.4, 0.6 and 0.8 V, the preset tap nearest the vctrl
    that gives 2.5 GHz, and vmid."""
    middle, code = {}, 8
    with spice.RingSession(corner, state, probes=("vmid",)) as ladder:
        vmid = ladder.vmid()
    with spice.RingSession(corner, state) as session:
        while code is not None:
            middle[code] = frequencies(corner, state, [(code, TUNES[1])], session)[0][0]
            code = ring.next_code(middle, ring.band_ratio(middle))
        band = min(middle, key=lambda code: abs(np.log(middle[code] / TARGET)))
        ends, _ = frequencies(corner, state, [(band, TUNES[0]), (band, TUNES[2])], session)
    points = np.array([ends[0], middle[band], ends[1]])
    if not np.all(np.diff(points) > 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl")
    volts = settling.lock_voltage(points, TARGET)
    tap = int(np.clip(round((volts - decks.TAP_LOW) / (decks.TAP_HIGH - decks.TAP_LOW) * (decks.TAPS - 1)), 0, 15))
    return band, tap, float(settling.frequency_at(points, decks.tap_voltage(tap))), tuple(points), vmid


def edges(table, name, vdd):
    return measure.rising_edges(table["time"], table[name], vdd / 2)


def divider_delay(table, vdd):
    """Input-to-fb delay of the divider, summed over its stages."""
    time = table["time"]
    inputs = settling.crossings(time, table["divp"] - table["divn"], 0.0)
    halves = settling.crossings(time, table["halfp"] - table["halfn"], 0.0)
    clocks = settling.crossings(time, table["clk"], vdd / 2)
    feedback = edges(table, "fb", vdd)
    return (settling.stage_delay(inputs, halves) + settling.stage_delay(halves, clocks)
            + settling.stage_delay(clocks, feedback))


def probe_run(corner, band, tap, volts, state):
    """The whole core from vctrl = volts with no reference edge: the first feedback edge once the ring and divider
    run, the receiver delay and the divider delay."""
    body = decks.lock(band, tap, RUNNING + 10e-9, RUNNING, corner.vdd, state, probe_ref=True, start=volts)
    _, _, seconds = spice.run(spice.core_folded(corner), "lock_start", body, kit=["sg13g2_tiehi", "sg13g2_tielo"])
    names = ["ref", "fb", "vctrl", "icc", "idd", "src", "ref_out", "divp", "divn", "halfp", "halfn", "clk"]
    table = spice.read_table(corner.folder / "lock_waves.txt", names)
    first_fb = edges(table, "fb", corner.vdd)
    first_fb = first_fb[first_fb > RUNNING]
    if first_fb.size < 1:
        raise spice.SimulationError(f"the divider gave no feedback edge in the 10 ns after {RUNNING * 1e9:.0f} ns")
    sent, received = edges(table, "src", corner.vdd), edges(table, "ref_out", corner.vdd)
    if sent.size < 1 or received.size < 1 or not 0 < received[0] - sent[0] < 1e-9:
        raise spice.SimulationError("no reference edge through the probe receiver")
    window = table["time"] > RUNNING
    delay = divider_delay({name: values[window] for name, values in table.items()}, corner.vdd)
    ring = measure.frequency(measure.rising_edges(table["time"], table["divp"] - table["divn"], 0.0), start=RUNNING / 2)
    return first_fb[0], received[0] - sent[0], delay, ring, seconds


def check_run(corner, band, tap, volts, state, ref_delay, cycles):
    """The whole core for some reference cycles from vctrl = volts: count and correction sign, power, and the power
    of each block on each supply."""
    # half a cycle on would put the stop on a falling edge of the reference, where ngspice lost its time step at the
    # last point
    tstop = ref_delay + (cycles + 0.45) / F_REF
    body = decks.lock(band, tap, tstop, ref_delay, corner.vdd, state, start=volts, metered=True)
    _, _, seconds = spice.run(spice.core_folded(corner), "lock", body, kit=["sg13g2_tiehi", "sg13g2_tielo"])
    _, meters = decks.metered_core(decks.CORE.read_text())
    names = [f"{block}_{supply}" for block, supply in meters]
    table = spice.read_table(corner.folder / "lock_waves.txt", ["ref", "fb", "vctrl", "icc", "idd", *names])
    count_ok, sign_ok, errors, _ = settling.correction(edges(table, "ref", corner.vdd), edges(table, "fb", corner.vdd),
                                                        table["time"], table["vctrl"])
    last = table["time"] >= tstop - 4 / F_REF
    power = -(corner.vcc * table["icc"] + corner.vdd * table["idd"])
    average = decks.average(table["time"][last], power[last])
    currents = {key: table[name][last] for key, name in zip(meters, names)}
    blocks = decks.block_powers(table["time"][last], currents, {"vcc": corner.vcc, "vdd": corner.vdd}, average)
    return count_ok, sign_ok, errors, average, blocks, seconds


def lock_mode(corner, error=0.5e-9, check_error=100e-12, cycles=10):
    state = start.bias_state(corner)
    band, tap, begin, points, vmid = pick_band_and_tap(corner, state)
    figure("band_code", band)
    figure("preset_tap", tap)
    figure("f_start_ghz", begin / 1e9)
    icp, (r, c1, c2), _ = pump_and_filter(corner, state)
    volts = settling.lock_voltage(points, TARGET)
    gate = fine_gate(corner, state, volts, vmid)
    loop = Loop(icp=icp, kvco=settling.gain_at(points, volts), r=r, c1=c1, c2=c2 + gate, n=N, f_ref=F_REF)

    print("# transistor run: whole pll_core from its operating point at the 2.5 GHz vctrl, no reference", file=sys.stderr)
    core_state = start.for_instance(state, "xcore.xbias")
    first_fb, receiver, delay, ring, probe_seconds = probe_run(corner, band, tap, volts, core_state)
    figure("core_offset_pct", 100 * (ring / TARGET - 1))
    # the whole core's ring runs up to about 1% off the ring bench's decks at the same vctrl, so the check run,
    # which must start in lock, starts from the vctrl of 2.5 GHz in the core itself: a step by the band's fitted
    # gain, then secant steps, which the fit's gain near vmid underestimates
    gain = settling.gain_at(points, volts)
    for _ in range(CORE_STEPS):
        if abs(ring / TARGET - 1) <= CORE_TOLERANCE:
            break
        before, earlier = volts, ring
        volts += (TARGET - ring) / gain
        first_fb, receiver, delay, ring, more = probe_run(corner, band, tap, volts, core_state)
        probe_seconds += more
        if (ring - earlier) / (volts - before) > 0.1 * gain:
            gain = (ring - earlier) / (volts - before)
    figure("core_vctrl_v", volts)
    figure("core_start_offset_pct", 100 * (ring / TARGET - 1))
    figure("receiver_delay_ps", receiver * 1e12)
    figure("divider_delay_ps", delay * 1e12)

    # the settling run and the transistor check run are independent, so they run side by side, each one ngspice
    # process of one thread in its own folder
    print("# settling run: bias, ref_rx, pfd, charge_pump, loop_filter, filter_preset on transistors, "
          "behavioural oscillator and divider", file=sys.stderr)
    print("# transistor run: whole pll_core, ten reference cycles from the 2.5 GHz vctrl", file=sys.stderr)
    needed = settling.cycles_needed(loop, error, begin - TARGET, window=GUARD)
    ref_delay = first_fb - check_error - receiver - 40e-12
    core = dataclasses.replace(corner, folder=corner.folder / "core")
    core.folder.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(settling.run, corner, tap, points, delay, state, gate, error,
                              tstop=WAIT + needed / F_REF, wait=WAIT)
        checked_run = pool.submit(check_run, core, band, tap, volts, core_state, ref_delay, cycles)
        times, errors, vctrl, settling_seconds = settled.result()
        count_ok, sign_ok, checked, power, blocks, check_seconds = checked_run.result()

    _, predicted = loop.step_response(errors[0], frequency_offset=settling.frequency_at(points, vctrl[0]) - TARGET,
                                      cycles=errors.size)
    np.savetxt(corner.folder / "lock_phase_error.txt", np.column_stack([times, errors, predicted, vctrl]),
               header="time_s phase_error_s model_s vctrl_v (settling run, behavioural oscillator)", comments="")
    figure("phase_error_start_ps", errors[0] * 1e12)
    figure("phase_error_end_ps", errors[-1] * 1e12)
    figure("model_error_pct", 100 * np.max(np.abs(errors - predicted)) / abs(errors[0]))
    figure("settling_cpu_minutes", settling_seconds / 60)

    figure("transistor_cycles", checked.size)
    figure("transistor_error_start_ps", checked[0] * 1e12)
    figure("transistor_error_end_ps", checked[-1] * 1e12)
    figure("transistor_count_ok", int(count_ok))
    figure("transistor_sign_ok", int(sign_ok))
    figure("power_mw", power * 1e3)
    for (block, supply), watts in blocks.items():
        figure(f"power_{block}_{supply}_mw", watts * 1e3)
    figure("transistor_cpu_minutes", (probe_seconds + check_seconds) / 60)

    locked = measure.locked_cycles(errors)
    if not (count_ok and sign_ok):
        print(f"transistor run: count {'right' if count_ok else 'wrong'}, correction sign "
              f"{'right' if sign_ok else 'wrong'}, so the settling run does not stand for the lock run",
              file=sys.stderr)
        locked = 0
    figure("locked_cycles", locked)
    figure("cpu_minutes", (probe_seconds + settling_seconds + check_seconds) / 60)


def wake_mode(corner, release=40e-9, margin=0.2e-6, after=0.25e-6):
    """The wake run with the control logic: reset, bias wait, register writes of the band and preset codes, and
    the fall of standby, with the oscillator and dividers behavioural as in the settling run."""
    state = start.bias_state(corner)
    band, tap, _, points, vmid = pick_band_and_tap(corner, state)
    figure("band_code", band)
    figure("preset_tap", tap)
    volts = settling.lock_voltage(points, TARGET)
    gate = fine_gate(corner, state, volts, vmid)
    _, _, delay, _, _ = probe_run(corner, band, tap, volts, start.for_instance(state, "xcore.xbias"))

    sequence = relock.Sequence.from_rtl(relock.RTL.read_text(), relock.COUNTS)
    standby_falls = release + (sequence.bias_wait + 2 * sequence.synchroniser) * relock.CLOCK + margin
    tstop = standby_falls + (sequence.wake() + sequence.lock()) * relock.CLOCK + after
    vvp = wake.compile_logic(corner.folder)
    kit = ["sg13g2_buf_1"]
    # the filter's capacitors start charged to the tap, which the .ic on vctrl alone leaves behind their series
    # resistance
    charged = settling.capacitor_states(corner.netlist.read_text(), "loop_filter", "xfilter", settling.tap_voltage(tap))
    body = wake.deck(band, tap, points, delay, corner.vdd, release, standby_falls, tstop, gate, vvp=vvp.name,
                     state=charged)
    _, _, seconds = spice.run(spice.core_folded(corner), "wake", body, levels=["behavioural/oscillator_reset.spice"],
                              kit=kit)
    table = spice.read_table(corner.folder / "wake_waves.txt", wake.WAVES)
    fell, changeover, locked, settled, edges, errors = wake.timeline(table, corner.vdd)
    np.savetxt(corner.folder / "wake_phase_error.txt", np.column_stack([edges - fell, errors]),
               header="time_after_standby_s phase_error_s (wake run, behavioural oscillator)", comments="")
    figure("changeover_us", (changeover - fell) * 1e6)
    figure("locked_cycle", int(round((locked - fell) * F_REF)))
    figure("wake_relock_us", (max(locked, settled) - fell) * 1e6)
    figure("wake_cpu_minutes", seconds / 60)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "lock", "wake"):
        sys.exit("usage: loop.py loop|lock|wake")
    try:
        corner = spice.Corner.from_environment()
        modes = {"loop": loop_mode, "lock": lock_mode, "wake": wake_mode}
        modes[sys.argv[1]](corner)
    except (spice.SimulationError, measure.MeasurementError) as failure:
        sys.exit(f"loop.py {sys.argv[1]}: {failure}")


if __name__ == "__main__":
    main()
