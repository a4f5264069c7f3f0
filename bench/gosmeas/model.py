import math

import numpy as np

from . import MeasureError
from .figures import _if_power
from .waves import check_window, tones

ITERATIONS = 300

# largest fit errors (dB) that still make a model
RF_FIT_DB = 0.3
TIA_FIT_DB = 0.3
IF_FIT_DB = 0.3

# the IF chain's fit: wider band, with the signal band weighted
IF_FIT_BAND = (3e6, 8e9)
IF_SIGNAL_BAND = (30e6, 4e9)
IF_CHECK_BAND = (50e6, 3e9)
IF_SIGNAL_WEIGHT = 3.0

IF_NAMES = ["if_gain", "if_highpass1", "if_highpass2", "if_zero1", "if_pole1", "if_zero2", "if_pole2",
            "if_pole3", "if_pole4"]


# responses, each as the Verilog-A model writes it

def resonator(frequency, gain, centre, q):
    x = 1j * np.asarray(frequency) / centre
    return gain * (x / q) / (x * x + x / q + 1)


def lowpass(frequency, centre, q):
    x = 1j * np.asarray(frequency) / centre
    return 1 / (x * x + x / q + 1)


def pole(frequency, corner):
    return 1 / (1 + 1j * np.asarray(frequency) / corner)


def highpass(frequency, corner):
    x = 1j * np.asarray(frequency) / corner
    return x / (1 + x)


def zero_pole(frequency, zero, corner):
    return (1 + 1j * np.asarray(frequency) / zero) / (1 + 1j * np.asarray(frequency) / corner)


def tia_response(frequency, conversion, centre, q, corner):
    return conversion * lowpass(frequency, centre, q) * pole(frequency, corner)


def if_response(frequency, gain, highpass1, highpass2, zero1, pole1, zero2, pole2, pole3, pole4):
    return (gain * highpass(frequency, highpass1) * highpass(frequency, highpass2)
            * zero_pole(frequency, zero1, pole1) * zero_pole(frequency, zero2, pole2)
            * pole(frequency, pole3) * pole(frequency, pole4))


def shunt(frequency, resistance, capacitance):
    """Impedance of a resistor and a capacitor in parallel."""
    return 1 / (1 / resistance + 2j * np.pi * np.asarray(frequency) * capacitance)


def if_load(frequency, pad, couple, rload):
    """One IF pin's load: pad capacitance beside the coupling capacitor and the load resistor."""
    omega = 2j * np.pi * np.asarray(frequency)
    return 1 / (omega * pad + 1 / (rload + 1 / (omega * couple)))


# least squares

def least_squares(residual, start, iterations=ITERATIONS):
    """Levenberg-Marquardt on a real residual vector, with a forward-difference Jacobian."""
    point = np.array(start, dtype=float)
    error = residual(point)
    if not np.all(np.isfinite(error)):
        raise MeasureError("the fit's start gives no finite residual")
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for k in range(len(point)):
            moved = point.copy()
            moved[k] += 1e-7
            jacobian[:, k] = (residual(moved) - error) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scale = np.diag(np.diag(normal)) + 1e-12 * np.eye(len(point))
        while damping < 1e12:
            trial = point - np.linalg.lstsq(normal + damping * scale, gradient, rcond=None)[0]
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
        else:
            break
        settled = cost - trial_cost < 1e-12 * cost
        point, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-9)
        if settled:
            break
    return point, error


def _log_ratio(model, measured):
    return np.log(np.abs(model) / np.abs(measured))


def _db(ratio):
    return 20 / math.log(10) * np.asarray(ratio)


def _check(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is not finite")
    if np.any(np.abs(values) == 0):
        raise MeasureError(f"{name} holds a zero")


def value_at(frequency, values, wanted):
    """A complex sweep's value at a frequency, interpolated between its points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted / 1e9:g} GHz lies outside the sweep")
    values = np.asarray(values)
    return np.interp(wanted, frequency, values.real) + 1j * np.interp(wanted, frequency, values.imag)


# rf input

def fit_rf(frequency, gate, pin, source_ohm, pad, centre, band):
    """RF port resistance and the tank from an AC run driven from a 1 V source behind the port.

    The resistance is the parallel one at the RF centre. The tank is fitted to the gate voltage
    over the model's own pin voltage, which that resistance and the pad set, so the model gives the
    transistors' gate voltage for the same source."""
    frequency = np.asarray(frequency, dtype=float)
    _check("gate voltage", gate)
    _check("pin voltage", pin)
    current = (1 - pin) / source_ohm - 2j * np.pi * frequency * pad * pin
    conductance = (value_at(frequency, current / pin, centre)).real
    if conductance <= 0:
        raise MeasureError("the RF pin's input conductance is not positive")
    rin = 1 / conductance
    port = shunt(frequency, rin, pad)
    effective = gate * (source_ohm + port) / port

    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise MeasureError("fewer than 5 points in the RF fit band")
    f, h = frequency[inside], effective[inside]
    peak = int(np.argmax(np.abs(h)))
    start = np.log([abs(h[peak]), f[peak], 5.0])
    point, error = least_squares(lambda p: _log_ratio(resonator(f, *np.exp(p)), h), start)
    gain, centre_fit, q = np.exp(point)
    return {"rin": rin, "rf_gain": gain, "rf_centre": centre_fit, "rf_q": q}, float(np.abs(_db(error)).max())


# lo input

def lo_drive(frequency, drain, pin, source, source_ohm, pad):
    """LO port resistance and the differential drain amplitude over the model's own pin amplitude,
    from the LO phasors of a transient (drain, pin, source)."""
    for name, value in (("drain", drain), ("LO pin", pin), ("LO source", source)):
        _check(f"{name} phasor", [value])
    current = (source - pin) / source_ohm - 2j * np.pi * frequency * pad * pin
    conductance = (current / pin).real
    if conductance <= 0:
        raise MeasureError("the LO pin's input conductance is not positive")
    rlo = 1 / conductance
    port = shunt(frequency, rlo, pad)
    model_pin = abs(source) * abs(port / (source_ohm + port))
    return {"rlo": rlo, "lo_gain": abs(drain) / model_pin}


# quad and tia

def fit_tia(frequency, transimpedance):
    """Conversion factor and the TIA's pole pair and real pole from magnitudes at the IF tones."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transimpedance))
    _check("transimpedance", magnitude)
    if len(frequency) < 5:
        raise MeasureError("the TIA fit needs at least 5 tones")
    falls = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    centre = frequency[falls[0]] if len(falls) else 2 * frequency[-1]
    start = np.log([magnitude[0], centre, 0.7, 2 * centre])
    point, error = least_squares(lambda p: _log_ratio(tia_response(frequency, *np.exp(p)), magnitude), start)
    conversion, centre, q, corner = np.exp(point)
    parameters = {"conversion": conversion, "tia_centre": centre, "tia_q": q, "tia_pole_frequency": corner}
    return parameters, float(np.abs(_db(error)).max())


# if amplifier and followers

def output_resistance(frequency, impedance, pad, couple, rload, reference):
    """Follower output resistance at the reference frequency, from the impedance seen
    differentially at the pins with their loads."""
    _check("output impedance", impedance)
    load = if_load(frequency, pad, couple, rload)
    output = 1 / (1 / impedance - 1 / load)
    rout = value_at(np.asarray(frequency), output, reference).real
    if rout <= 0:
        raise MeasureError("the followers' output resistance is not positive")
    return rout


def fit_if(frequency, gain, rout, pad, couple, rload):
    """The IF chain's open-circuit gain (before rout and the pin loads), fitted in magnitude
    and phase. Returns the parameters and the largest magnitude error in the signal band."""
    frequency = np.asarray(frequency, dtype=float)
    _check("IF gain", gain)
    load = if_load(frequency, pad, couple, rload)
    open_circuit = np.asarray(gain) * (rout + load) / load

    inside = (frequency >= IF_FIT_BAND[0]) & (frequency <= IF_FIT_BAND[1])
    if inside.sum() < 20:
        raise MeasureError("fewer than 20 points in the IF fit band")
    f, h = frequency[inside], open_circuit[inside]
    weight = np.where((f >= IF_SIGNAL_BAND[0]) & (f <= IF_SIGNAL_BAND[1]), IF_SIGNAL_WEIGHT, 1.0)

    def residual(p):
        ratio = np.log(if_response(f, *np.exp(p)) / h)
        return np.concatenate((weight * ratio.real, weight * np.angle(np.exp(1j * ratio.imag))))

    # the chain's sign is taken out first, so that the fit sees a positive gain
    mid = int(np.argmin(np.abs(f - 500e6)))
    if np.real(h[mid] / if_response(f[mid], 1, 2e6, 10e6, 300e6, 1e9, 500e6, 2e9, 2e9, 5e9)) < 0:
        raise MeasureError("the IF chain inverts, which the model does not")
    level = abs(h[mid])
    best = None
    for start in ([level, 2e6, 10e6, 300e6, 1e9, 500e6, 2e9, 2e9, 5e9],
                  [level, 1e6, 5e6, 200e6, 600e6, 1e9, 3e9, 1.5e9, 4e9]):
        point, error = least_squares(residual, np.log(start))
        if best is None or error @ error < best[1] @ best[1]:
            best = (point, error)
    parameters = dict(zip(IF_NAMES, np.exp(best[0])))
    check = (frequency >= IF_CHECK_BAND[0]) & (frequency <= IF_CHECK_BAND[1])
    model = if_response(frequency[check], *np.exp(best[0]))
    worst = float(np.abs(_db(_log_ratio(model, open_circuit[check]))).max())
    return parameters, worst


def cubic(f1, f2, low, high, pin_f1, pin_f2, pin_low, pin_high, rout, pad, couple, rload):
    """Cubic coefficient (1/V^2) of the open-circuit IF output from a two-tone run: the phasors
    at the pins of the tones f1 < f2 and of the products 2 f1 - f2 (low) and 2 f2 - f1 (high).
    The larger of the two sides' estimates is taken, with the sign of its product's phase
    against 2 phase(f1) - phase(f2) (or 2 phase(f2) - phase(f1))."""
    for name, value in (("f1", pin_f1), ("f2", pin_f2), ("2 f1 - f2", pin_low), ("2 f2 - f1", pin_high)):
        _check(f"{name} phasor", [value])
    if not f1 < f2:
        raise MeasureError("f1 must lie below f2")
    if abs(low - (2 * f1 - f2)) > 1e-6 * f2 or abs(high - (2 * f2 - f1)) > 1e-6 * f2:
        raise MeasureError("the products do not lie at 2 f1 - f2 and 2 f2 - f1")

    def open_circuit(frequency, phasor):
        load = if_load(frequency, pad, couple, rload)
        return phasor * (rout + load) / load

    first, second = open_circuit(f1, pin_f1), open_circuit(f2, pin_f2)
    products = [open_circuit(low, pin_low), open_circuit(high, pin_high)]

    # the cubic also moves the tones themselves, by 3/4 c (|v1|^2 + 2 |v2|^2), so their
    # undistorted amplitudes are found along with the coefficient
    coefficient, v1, v2 = 0.0, first, second
    for _ in range(8):
        estimates = []
        for product, expected in zip(products, (v1 * v1 * np.conj(v2), v2 * v2 * np.conj(v1))):
            sign = 1 if np.real(product * np.conj(expected)) >= 0 else -1
            estimates.append(sign * 4 / 3 * abs(product) / abs(expected))
        coefficient = max(estimates, key=abs)
        v1 = first / (1 + 0.75 * coefficient * (abs(v1) ** 2 + 2 * abs(v2) ** 2))
        v2 = second / (1 + 0.75 * coefficient * (abs(v2) ** 2 + 2 * abs(v1) ** 2))
    return coefficient


# the model card

def card(parameters, osdi):
    """The model's .model line with the fitted parameters, and the control block that loads it."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".control\npre_osdi {osdi}\n.endc\n.model gosmix gosmix_va {values}\n"


def write_par(path, parameters):
    path.write_text("".join(f"{name} = {value:.10g}\n" for name, value in parameters.items()))


def tone_phasors(par, data, column, frequencies):
    time = data.scale("time")
    start, stop = par.number("t_start_ns") * 1e-9, par.number("t_stop_ns") * 1e-9
    return tones(time, data.real(column), start, stop, frequencies)


# records

def schroeder(count):
    """Phases (degrees) that keep the crest factor of equal tones low."""
    return [(-180 * k * (k - 1) / count) % 360 for k in range(1, count + 1)]


def tone_gains(par, data):
    """Conversion gain at each IF tone of a multi-tone run: power in both loads over the
    available power of one RF tone."""
    time = data.scale("time")
    start, stop = par.number("t_start_ns") * 1e-9, par.number("t_stop_ns") * 1e-9
    grid = par.positive("f_start_hz") + par.positive("f_step_hz") * np.arange(par.count("f_count"))
    power = _if_power(par, data, time, start, stop, grid)
    if not np.all(power > 0):
        raise MeasureError("an IF tone carries no power")
    return grid, 10 * np.log10(power / 1e-3) - par.number("prf_dbm")


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence from a non-zero seed."""
    if not 0 < seed < 128:
        raise MeasureError("the PRBS7 seed must lie between 1 and 127")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bpsk_eye(time, output, carrier, symbol_rate, symbols, start, samples_per_symbol=64):
    """Coherent BPSK eye of an IF output whose symbols (+1 or -1) begin at time zero.

    The output is mixed down with the carrier and integrated over one symbol, which also
    removes twice the carrier when a symbol holds whole carrier periods. The carrier phase,
    the whole-symbol delay and the sampling instant are those that open the eye widest.
    Returns the opening (the eye's inner height over the distance between the two levels'
    means), the amplitude (half that distance), the sampling instant within the symbol and the
    aligned eye traces over two symbols."""
    period = 1 / symbol_rate
    symbols = np.asarray(symbols, dtype=float)
    if not set(np.unique(symbols)) <= {-1.0, 1.0} or len(set(symbols)) < 2:
        raise MeasureError("the symbols must hold both +1 and -1, and nothing else")
    cycles = carrier * period
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError("a symbol must hold whole carrier periods")
    stop = len(symbols) * period
    check_window(time, start, stop)

    step = period / samples_per_symbol
    grid = np.arange(round(start / step), round(stop / step)) * step
    mixed = np.interp(grid, time, output) * np.exp(-2j * np.pi * carrier * grid)
    summed = np.concatenate(([0], np.cumsum(mixed)))
    filtered = (summed[samples_per_symbol:] - summed[:-samples_per_symbol]) / samples_per_symbol
    ends = grid[samples_per_symbol - 1:]

    best = None
    first = int(np.ceil(start / period)) + 1
    for delay in range(3):
        for offset in range(samples_per_symbol):
            index = np.arange(first, len(symbols) - delay)
            at = (index + delay) * period + offset * step + period - step
            positions = np.round((at - ends[0]) / step).astype(int)
            inside = (positions >= 0) & (positions < len(filtered))
            if inside.sum() < 8:
                continue
            values, sent = filtered[positions[inside]], symbols[index[inside]]
            if len(set(sent)) < 2:
                continue
            rotation = np.exp(-1j * np.angle(np.sum(values * sent)))
            levels = np.real(values * rotation)
            high, low = levels[sent > 0], levels[sent < 0]
            spread = high.mean() - low.mean()
            opening = (high.min() - low.max()) / spread if spread > 0 else -math.inf
            if best is None or opening > best[0]:
                best = (opening, spread / 2, delay, offset, rotation)
    if best is None:
        raise MeasureError("the run holds too few symbols for an eye")

    opening, amplitude, delay, offset, rotation = best
    trace = np.real(filtered * rotation)
    phase = (ends - delay * period - offset * step) % (2 * period)
    return opening, amplitude, offset * step, (phase, trace)


def share_at_least(values, limit):
    """Share of the values at or above the limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.mean(values >= limit))
