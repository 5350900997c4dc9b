import math

import numpy as np

# Boltzmann constant, J/K (The International System of Units, 9th edition, section 2.2)
BOLTZMANN = 1.380649e-23

# Butterworth-Van Dyke transducer of the specification and the noise bench
C_STATIC = 2.5e-9
R_MOTIONAL = 8.5
L_MOTIONAL = 0.34e-6
C_MOTIONAL = 0.75e-9

NOISE_BAND = (0.5e6, 15e6)
GAIN_FREQUENCY = 5e6
CORNER_DB = 3.0                 # the bandwidth bench's own definition


class ModelError(Exception):
    pass


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


# OTA PARAMETERS FROM ITS ADMITTANCES
def transconductance(y21):
    """gm from the short-circuit transfer admittance into the inverting input, taken at low frequency."""
    return -complex(y21).real


def non_dominant_pole(frequency, y21):
    """Single pole that gives the short-circuit transconductance its phase lag at this frequency."""
    lag = -np.angle(-complex(y21))
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"transconductance phase lag of {math.degrees(lag):.2f} deg at "
                         f"{frequency / 1e6:.1f} MHz is no single pole")
    return frequency / math.tan(lag)


def conductance(y):
    return complex(y).real


def capacitance(frequency, y):
    return complex(y).imag / (2 * math.pi * frequency)


# LOOP
def feedback_factor(c_s, c_f, c_in):
    return c_f / (c_s + c_f + c_in)


def loop_gain(frequency, gm, g_out, c_load, f_nd, c_s, c_f, c_in):
    """Return ratio of the capacitive-feedback loop: the OTA's gm with its non-dominant pole into its
    output conductance, the output load and C_F in series with the rest of the input node."""
    s = laplace(frequency)
    beta = feedback_factor(c_s, c_f, c_in)
    gm_s = gm / (1 + s / (2 * math.pi * f_nd))
    return beta * gm_s / (g_out + s * c_load + s * c_f * (1 - beta))


def unity_gain_frequency(gm, g_out, c_load, f_nd, c_s, c_f, c_in, f_low=1e3, f_high=1e10):
    def magnitude(log_f):
        return abs(loop_gain(math.exp(log_f), gm, g_out, c_load, f_nd, c_s, c_f, c_in))
    low, high = math.log(f_low), math.log(f_high)
    if magnitude(low) <= 1 or magnitude(high) >= 1:
        raise ModelError("loop gain does not cross unity between "
                         f"{f_low:g} and {f_high:g} Hz")
    for _ in range(80):
        middle = (low + high) / 2
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def crossover_load(load_at, gm, g_out, f_nd, c_s, c_f, c_in, f_start=1e6, iterations=40):
    """Output load capacitance read at the loop's own crossover. The OTA's load capacitor sits behind
    a lead resistor, so the capacitance that sets the bandwidth is smaller than at low frequency."""
    frequency = f_start
    for _ in range(iterations):
        c_load = load_at(frequency)
        crossover = unity_gain_frequency(gm, g_out, c_load, f_nd, c_s, c_f, c_in)
        if abs(crossover / frequency - 1) < 1e-5:
            return c_load, crossover
        frequency = crossover
    raise ModelError("the output load and the crossover do not settle")


def preamp_gain(frequency, gm, g_out, c_load, f_nd, c_s, c_f, c_in):
    """Input capacitor node to the OTA output, with the feed-forward path through C_F."""
    s = laplace(frequency)
    loop = loop_gain(frequency, gm, g_out, c_load, f_nd, c_s, c_f, c_in)
    gm_s = gm / (1 + s / (2 * math.pi * f_nd))
    feedforward = 1 - s * c_f / gm_s
    return -(c_s / c_f) * loop / (1 + loop) * feedforward


def closed_loop_gain(frequency, gm, g_out, c_load, f_nd, c_s, c_f, c_in, buffer_gain=1.0):
    """Input capacitor node to the buffer output."""
    return preamp_gain(frequency, gm, g_out, c_load, f_nd, c_s, c_f, c_in) * buffer_gain


def input_admittance(frequency, c_s, c_f, c_in, preamp):
    """Admittance into C_S once the loop no longer holds the inverting input still."""
    inverting_input = (c_s + c_f * preamp) / (c_s + c_f + c_in)
    return laplace(frequency) * c_s * (1 - inverting_input)


def source_divider(frequency, admittance, r_switch, c_source=C_STATIC):
    """Share of a source behind the transducer capacitance that reaches C_S through the switch."""
    load = 1 / admittance
    return load / (load + r_switch + 1 / (laplace(frequency) * c_source))


def gain_error_db(gain, nominal_db):
    return 20 * math.log10(abs(gain)) - nominal_db


def bandwidth(gain_at, f_ref=GAIN_FREQUENCY, f_max=10e9, points=400):
    """First frequency above f_ref where |gain| is 3 dB under its value at f_ref."""
    level = abs(gain_at(f_ref)) * 10 ** (-CORNER_DB / 20)
    grid = np.geomspace(f_ref, f_max, points)
    below = [abs(gain_at(f)) < level for f in grid]
    if not any(below):
        raise ModelError(f"no -{CORNER_DB:g} dB point under {f_max / 1e9:g} GHz")
    first = below.index(True)
    if first == 0:
        raise ModelError("gain already falls at the reference frequency")
    low, high = math.log(grid[first - 1]), math.log(grid[first])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(gain_at(math.exp(middle))) < level:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


def interpolate_response(frequency, table_frequency, table_response):
    """Complex response between measured points, linear in log frequency."""
    x = np.log(np.asarray(table_frequency, dtype=float))
    response = np.asarray(table_response, dtype=complex)
    where = np.log(np.asarray(frequency, dtype=float))
    if np.any(where < x[0] - 1e-9) or np.any(where > x[-1] + 1e-9):
        raise ModelError("frequency outside the measured buffer response")
    return np.interp(where, x, response.real) + 1j * np.interp(where, x, response.imag)


# NOISE
def noise_gain(c_s, c_f, c_in):
    """OTA input noise referred to the input capacitor node."""
    return (c_s + c_f + c_in) / c_s


def thermal_noise_density(resistance, temperature):
    """One-sided voltage density in V/sqrt(Hz), temperature in C."""
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def transducer_noise_density(frequency, temperature):
    """Motional loss of the transducer referred to a source in series with the whole element, as the
    noise bench drives it: the loss's noise reaches the element's node through the motional arm only."""
    s = laplace(frequency)
    y_static = s * C_STATIC
    y_motional = 1 / (R_MOTIONAL + s * L_MOTIONAL + 1 / (s * C_MOTIONAL))
    share = np.abs(y_motional / (y_static + y_motional))
    return thermal_noise_density(R_MOTIONAL, temperature) * share


def input_noise_density(frequency, ota_density, c_s, c_f, c_in, r_switch, temperature):
    ota = np.asarray(ota_density, dtype=float) * noise_gain(c_s, c_f, c_in)
    switch = thermal_noise_density(r_switch, temperature)
    transducer = transducer_noise_density(frequency, temperature)
    return np.sqrt(ota ** 2 + switch ** 2 + transducer ** 2)


def band_rms(frequency, density, band=NOISE_BAND):
    """rms over the band from a density sampled across it (trapezoids in linear frequency, the
    density interpolated in log frequency at the band edges)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise ModelError("noise density does not cover the band")
    inside = (frequency > band[0]) & (frequency < band[1])
    grid = np.concatenate(([band[0]], frequency[inside], [band[1]]))
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))
