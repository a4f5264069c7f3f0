import math

import numpy as np

from . import MeasureError
from .loop import gain_db, margins, peak_db, tian_gain
from .settle import settle_time, settled
from .waves import falling_crossing, mean, minimum, rising_crossing, tones

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
IDD_BAND = 0.02
CM_BAND = 10e-3
PD_SPAN = 50e-9
RUN_AFTER_READY = 500e-9


def _ns(par, key):
    return par.number(key) * 1e-9


def _dbm(power):
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def _window(par):
    return _ns(par, "t_start_ns"), _ns(par, "t_stop_ns")


def _if_power(par, data, time, start, stop, frequencies):
    """IF power at each tone, summed over the two loads."""
    rload = par.positive("rload_ohm")
    outp = tones(time, data.real("outp"), start, stop, frequencies)
    outn = tones(time, data.real("outn"), start, stop, frequencies)
    return (np.abs(outp) ** 2 + np.abs(outn) ** 2) / (2 * rload)


def _margin(data, time, start, stop):
    # vdss can be probed on schematic runs only, so extracted runs carry no margins
    names = data.names("margin_")
    if not names:
        return []
    least = min(minimum(time, data.real(name), start, stop) for name in names)
    return [("lin_margin_mv", least * 1e3)]


def conversion_gain(par, data):
    """Power at the IF in both loads over the available RF power."""
    time = data.scale("time")
    start, stop = _window(par)
    power = _if_power(par, data, time, start, stop, [par.positive("if_hz")])[0]
    return _dbm(power) - par.number("prf_dbm")


def conv(par, data):
    time = data.scale("time")
    start, stop = _window(par)
    vdd = par.positive("vdd")
    return [
        ("cg_db", conversion_gain(par, data)),
        ("p_mw", mean(time, data.real("idd"), start, stop) * vdd * 1e3),
        ("vcm_lo_v", mean(time, data.real("vcm"), start, stop)),
    ] + _margin(data, time, start, stop)


def iip3(par, data):
    """IIP3 from each IM3 side, the lower side (2 f1 - f2) paired with f1 and the upper with f2."""
    time = data.scale("time")
    start, stop = _window(par)
    f1, f2 = par.positive("f1_hz"), par.positive("f2_hz")
    low, high = par.positive("im3_lo_hz"), par.positive("im3_hi_hz")
    if not f1 < f2:
        raise MeasureError("f1_hz must lie below f2_hz")
    for name, value, expected in (("im3_lo_hz", low, 2 * f1 - f2), ("im3_hi_hz", high, 2 * f2 - f1)):
        if abs(value - expected) > 1e-6 * f2:
            raise MeasureError(f"{name} = {value:g} is not {expected:g}")
    power = [_dbm(p) for p in _if_power(par, data, time, start, stop, [f1, f2, low, high])]
    prf = par.number("prf_dbm")
    lower = power[2] - power[0]
    upper = power[3] - power[1]
    return [
        ("iip3_dbm", min(prf - lower / 2, prf - upper / 2)),
        ("im3_lo_dbc", lower),
        ("im3_hi_dbc", upper),
    ] + _margin(data, time, start, stop)


def ifbw(par, data):
    """-3 dB bandwidth against the first tone, with gain_100m_db and gain_1g_db
    given as IF power in both loads over 1 mW per tone."""
    time = data.scale("time")
    start, stop = _window(par)
    first, step = par.positive("f_start_hz"), par.positive("f_step_hz")
    count = par.count("f_count")
    if count < 2:
        raise MeasureError("f_count must be at least 2")
    grid = first + step * np.arange(count)
    level = np.array([_dbm(p) for p in _if_power(par, data, time, start, stop, grid)])
    if not np.all(np.isfinite(level)):
        raise MeasureError("an IF tone carries no power")
    drop = level - level[0]

    below = np.flatnonzero(drop <= -3)
    if len(below):
        k = below[0]
        bandwidth = grid[k - 1] + (-3 - drop[k - 1]) / (drop[k] - drop[k - 1]) * step
        limited = 0
    else:
        bandwidth = grid[-1]
        limited = 1

    def level_at(frequency):
        k = int(round((frequency - first) / step))
        if not 0 <= k < count or abs(grid[k] - frequency) > 1e-6 * step:
            raise MeasureError(f"{frequency / 1e6:g} MHz is not on the tone grid")
        return level[k]

    return [
        ("bw_ghz", bandwidth / 1e9),
        ("bw_limited", limited),
        ("gain_100m_db", level_at(100e6)),
        ("gain_1g_db", level_at(1e9)),
    ]


def _release(par, data):
    """READY and settle after PD release. The settled values are those of an active reference
    core at the same corner (idd_ref_a, cmv_ref_v), and the run must go on RUN_AFTER_READY after
    READY so that the bands are seen to hold."""
    time = data.scale("time")
    release = _ns(par, "t_release_ns")
    period = par.positive("t_clk_ns") * 1e-9
    vdd = par.positive("vdd")
    idd_centre, cmv_centre = par.positive("idd_ref_a"), par.positive("cmv_ref_v")
    idd, cmv, ready = data.real("idd"), data.real("cmv"), data.real("ready")
    if not time[0] <= release < time[-1]:
        raise MeasureError(f"release at {release * 1e9:g} ns lies outside the run")

    ready_at = rising_crossing(time, ready, vdd / 2, release)
    if time[-1] - ready_at < RUN_AFTER_READY * (1 - 1e-9):
        raise MeasureError(
            f"run ends {(time[-1] - ready_at) * 1e9:g} ns after READY, short of {RUN_AFTER_READY * 1e9:g} ns"
        )

    bands = [("idd", idd, idd_centre, IDD_BAND * idd_centre), ("cmv", cmv, cmv_centre, CM_BAND)]
    settle = settle_time(time, bands, period, release) - release
    ready_ns = (ready_at - release) * 1e9
    figures = [
        ("ready_ns", ready_ns),
        ("ready_margin_ns", ready_ns - settle * 1e9),
        ("settle_ns", settle * 1e9),
    ]
    return figures, time, release, cmv_centre


def _handover(par, data, release, cmv_settled):
    """What the clamp hands over at release: the common mode and the follower bias net over
    the clock period before the clamp releases against their settled values, the supply
    current over the period before READY against its settled value, and the largest raw
    excursion of the common mode between PD release and READY."""
    time = data.scale("time")
    period = par.positive("t_clk_ns") * 1e-9
    vdd = par.positive("vdd")
    cmv = data.real("cmv")
    clamp_off = falling_crossing(time, data.real("clamp"), vdd / 2, release)
    ready_at = rising_crossing(time, data.real("ready"), vdd / 2, release)
    if clamp_off > ready_at:
        raise MeasureError("the clamp releases after READY")
    if clamp_off - period < release:
        raise MeasureError("the clamp releases within a clock period of PD release")
    clamped = mean(time, cmv, clamp_off - period, clamp_off)
    inside = cmv[(time > release) & (time < ready_at)]
    ends = np.interp([release, ready_at], time, cmv)
    excursion = np.abs(np.concatenate((inside, ends)) - cmv_settled).max()
    bias = mean(time, data.real("fcm"), clamp_off - period, clamp_off)
    supply = mean(time, data.real("idd"), ready_at - period, ready_at)
    return [
        ("handover_mv", abs(clamped - cmv_settled) * 1e3),
        ("cm_excursion_mv", excursion * 1e3),
        ("handover_bias_mv", abs(bias - par.positive("fcm_ref_v")) * 1e3),
        ("ready_idd_ma", abs(supply - par.positive("idd_ref_a")) * 1e3),
    ]


def wake(par, data):
    figures, time, release, cmv_settled = _release(par, data)
    if release - PD_SPAN < time[0]:
        raise MeasureError(f"run holds less than {PD_SPAN * 1e9:g} ns before release")
    idd = mean(time, data.real("idd"), release - PD_SPAN, release)
    cmv = mean(time, data.real("cmv"), release - PD_SPAN, release)
    powerdown = [("pd_idd_ua", idd * 1e6), ("pd_cm_shift_mv", abs(cmv - cmv_settled) * 1e3)]
    return figures + powerdown + _handover(par, data, release, cmv_settled)


def rewake(par, data):
    figures, _, release, cmv_settled = _release(par, data)
    return figures + _handover(par, data, release, cmv_settled)


def reference_levels(data):
    """Settled supply current, IF common mode and follower bias net of the reference core held
    active. A sequencer beside it must have reached its final state, so that its current there
    is in the supply current."""
    time = data.scale("time")
    current = settled(time, data.real("idd_ref"))
    if current <= 0:
        raise MeasureError("settled idd_ref is not positive")
    if data.real("ready_ref")[-1] < 0.5 * data.real("vdd_ref")[-1]:
        raise MeasureError("the reference's sequencer is not in its final state at the end")
    return current, settled(time, data.real("cmv_ref")), settled(time, data.real("fcm_ref"))


def startup(par, data):
    figures, time, _, _ = _release(par, data)
    reference = par.positive("idd_ref_a")
    return figures + [("idd_dev_pct", 100 * abs(settled(time, data.real("idd")) - reference) / reference)]


def pdblocks(par, data):
    """Power-down current of each block from its own supply, in uA. The TIA and the IF amplifier
    are fed through the bias cell's headers, so the bias cell's own share excludes them."""
    blocks = {name: abs(par.number(f"{name}_ua")) * 1e6 for name in
              ("tia", "ifamp", "buf", "pre", "ifcm", "det", "bias", "por", "seq")}
    blocks["bias"] -= blocks["tia"] + blocks["ifamp"]
    total = sum(blocks.values())
    return [(f"pd_{name}_ua", value) for name, value in blocks.items()] + [("pd_total_ua", total)]


def stab(par, data):
    frequency = data.scale("frequency")
    figures = []
    for name in par.names("loops"):
        gain = tian_gain(*(data.complex(f"{name}_{part}") for part in ("v1", "i1", "v2", "i2")))
        try:
            margin, unity = margins(frequency, gain)
            at500 = gain_db(frequency, gain, 500e6)
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
        figures += [(f"{name}_pm_deg", margin), (f"{name}_ugf_mhz", unity / 1e6), (f"{name}_lg500_db", at500)]
    # positive-feedback loops (the constant-gm loop) have no crossover, only a largest gain
    for name in par.names("gain_loops") if "gain_loops" in par.values else []:
        gain = tian_gain(*(data.complex(f"{name}_{part}") for part in ("v1", "i1", "v2", "i2")))
        figures.append((f"{name}_peak_db", peak_db(frequency, gain)))
    # the quad's idle current is read at the operating point before the loops are opened
    if "quad_idc_ua" in par.values:
        figures.append(("quad_idc_ua", par.number("quad_idc_ua")))
    return figures


def noise(par, data):
    """SSB noise figure estimated from .noise runs at frozen LO phases, because ngspice has
    no periodic noise analysis. The output noise is taken across both loads in series."""
    frequency = data.scale("frequency")
    at = par.positive("if_hz")
    rload = par.positive("rload_ohm")
    gain = 10 ** (par.number("cg_db") / 10)
    phases = par.count("phases")
    names = [f"onoise_{k}" for k in range(1, phases + 1)]
    extra = sorted(set(data.names("onoise_")) - set(names))
    if extra:
        raise MeasureError(f"columns {', '.join(extra)} lie beyond phases = {phases}")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{at / 1e6:g} MHz lies outside the noise sweep")
    density = np.mean([np.interp(at, frequency, data.real(name) ** 2) for name in names])
    factor = density / (2 * rload) / (BOLTZMANN * REFERENCE_KELVIN * gain)
    return [("nf_db", 10 * math.log10(factor) if factor > 0 else -math.inf)]


def _us(par, key):
    return par.number(key) * 1e-6


def _traces(data, name):
    return data.real(f"{name}_vdd"), data.real(f"{name}_por")


def _crossing(find, time, vdd, por, start, stop, what):
    """Time and supply at which por crosses half the supply, between start and stop."""
    try:
        when = find(time, por - vdd / 2, 0, start)
    except MeasureError:
        when = math.inf
    if when > stop:
        raise MeasureError(f"por is not {what} between {start * 1e6:g} and {min(stop, time[-1]) * 1e6:g} us")
    return when, float(np.interp(when, time, vdd))


def _released(time, vdd, por, start, stop):
    return _crossing(falling_crossing, time, vdd, por, start, stop, "released")


def _asserted(time, vdd, por, start, stop):
    return _crossing(rising_crossing, time, vdd, por, start, stop, "asserted")


def por(par, data):
    """Reset levels and timing of the power-on reset, one cell on each supply.

    por is held where the supply lies between held_from_v and held_to_v on the ramps (the
    dip has its own figures), and its release and assert levels are those at which it
    crosses half the supply. The 1 us ramp ends before the RC releases por, so that ramp
    gives the reset length after the supply passes the slow ramp's release level instead.
    """
    time = data.scale("time")
    end = time[-1]
    low, high = par.number("held_from_v"), par.positive("held_to_v")
    if not 0 <= low < high:
        raise MeasureError(f"held_from_v = {low:g} must lie below held_to_v = {high:g}")

    held = []
    for name in ("fast", "mid", "slow", "dip"):
        vdd, reset = _traces(data, name)
        inside = (vdd > low) & (vdd < high)
        if name == "dip":
            inside &= time < _us(par, "dip_fall_us")
        if not inside.any():
            raise MeasureError(f"{name} supply never lies between {low:g} and {high:g} V")
        held.append((reset[inside] / vdd[inside]).min())

    # release and assert levels
    vdd, reset = _traces(data, "slow")
    fall = _us(par, "slow_fall_us")
    _, slow_up = _released(time, vdd, reset, rising_crossing(time, vdd, low, 0), fall)
    _, slow_down = _asserted(time, vdd, reset, fall, _us(par, "slow_low_us"))

    vdd, reset = _traces(data, "mid")
    fall = _us(par, "mid_fall_us")
    _, mid_up = _released(time, vdd, reset, rising_crossing(time, vdd, low, 0), fall)
    _, mid_again = _released(time, vdd, reset, _us(par, "mid_rise_us"), end)
    releases = [slow_up, mid_up, mid_again]

    # reset length after a fast ramp
    vdd, reset = _traces(data, "fast")
    crossed = rising_crossing(time, vdd, slow_up, 0)
    released, _ = _released(time, vdd, reset, crossed, end)
    width = released - crossed

    # dip
    vdd, reset = _traces(data, "dip")
    fall, rise = _us(par, "dip_fall_us"), _us(par, "dip_rise_us")
    if np.interp(fall, time, reset) > np.interp(fall, time, vdd) / 2:
        raise MeasureError("por is still asserted when the dip starts")
    lost = falling_crossing(time, vdd, slow_down, fall)
    asserted, _ = _asserted(time, vdd, reset, fall, rise)
    bottom = (time >= _us(par, "dip_hold_from_us")) & (time <= rise)
    if not bottom.any():
        raise MeasureError("no samples at the bottom of the dip")
    dip_held = (reset[bottom] / vdd[bottom]).min()
    back = rising_crossing(time, vdd, slow_up, rise)
    released, _ = _released(time, vdd, reset, back, end)

    # settled current of the cells that stay up
    span = _us(par, "idd_span_us")
    if end - span < max(_us(par, "fast_ramp_us"), _us(par, "dip_high_us")):
        raise MeasureError(f"the run ends within {span * 1e6:g} us of the last supply edge")
    idd = max(mean(time, data.real(f"{name}_idd"), end - span, end) for name in ("fast", "dip"))

    return [
        ("held_min_frac", min(held)),
        ("release_min_v", min(releases)),
        ("release_max_v", max(releases)),
        ("fast_width_ns", width * 1e9),
        ("assert_v", slow_down),
        ("hysteresis_mv", (slow_up - slow_down) * 1e3),
        ("dip_assert_ns", (asserted - lost) * 1e9),
        ("dip_held_frac", dip_held),
        ("dip_release_ns", (released - back) * 1e9),
        ("idd_ua", idd * 1e6),
    ]


def _window_edges(difference, flag, level, label):
    """Rising and falling crossing of the flag over an ascending difference, which must be
    low at both ends of the sweep and cross exactly twice."""
    high = flag > level
    if high[0] or high[-1]:
        raise MeasureError(f"{label}: cm_ok is high at an end of the sweep, so the window is not inside it")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if not len(changes):
        raise MeasureError(f"{label}: cm_ok never rises, the window does not open")
    if len(changes) != 2:
        raise MeasureError(f"{label}: cm_ok crosses vdd/2 {len(changes)} times, not twice")
    edges = []
    for k in changes:
        share = (level - flag[k]) / (flag[k + 1] - flag[k])
        edges.append(difference[k] + share * (difference[k + 1] - difference[k]))
    return edges


def cmdet(par, data):
    """Window of the cm_ok detector. Each column ok_up_CM holds the flag as a - b rises through
    the scale, and ok_down_CM as a - b falls, written against -(a - b). The edges reported are
    the outermost of all sweeps and the width the narrowest, so a hysteresis counts against both."""
    vdd = par.positive("vdd")
    scale = data.scale("diff")
    sweeps = {}
    for name in data.names("ok_"):
        parts = name.split("_")
        if len(parts) != 3 or parts[1] not in ("up", "down"):
            raise MeasureError(f"column {name} is not ok_up_CM or ok_down_CM")
        sweeps.setdefault(parts[2], {})[parts[1]] = data.real(name)
    if not sweeps:
        raise MeasureError("no ok_ columns")

    lowers, uppers, widths, hysteresis = [], [], [], 0.0
    for common_mode, pair in sorted(sweeps.items()):
        if set(pair) != {"up", "down"}:
            raise MeasureError(f"common mode {common_mode} lacks a sweep in each direction")
        up = _window_edges(scale, pair["up"], vdd / 2, f"ok_up_{common_mode}")
        down = _window_edges(-scale[::-1], pair["down"][::-1], vdd / 2, f"ok_down_{common_mode}")
        lowers += [up[0], down[0]]
        uppers += [up[1], down[1]]
        widths += [up[1] - up[0], down[1] - down[0]]
        hysteresis = max(hysteresis, abs(up[0] - down[0]), abs(up[1] - down[1]))

    lower, upper = min(lowers), max(uppers)
    return [
        ("lower_mv", lower * 1e3),
        ("upper_mv", upper * 1e3),
        ("width_mv", min(widths) * 1e3),
        ("centre_mv", (lower + upper) / 2 * 1e3),
        ("hysteresis_mv", hysteresis * 1e3),
        ("on_idd_ua", np.interp(0.0, scale, data.real("idd")) * 1e6),
        ("off_idd_na", par.number("off_idd_a") * 1e9),
    ]


BENCHES = {
    "conv": conv,
    "iip3": iip3,
    "ifbw": ifbw,
    "wake": wake,
    "rewake": rewake,
    "startup": startup,
    "coldpd": startup,
    "stab": stab,
    "stabcm": stab,
    "pdblocks": pdblocks,
    "noise": noise,
    "por": por,
    "cmdet": cmdet,
}
