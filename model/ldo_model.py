import math
from dataclasses import dataclass, field, fields

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def quantity(unit, source):
    return field(metadata={"unit": unit, "source": source})


# PARAMETERS
# Sources: "corner" is a bench condition of the corner, "blocks" the block deck (the blocks in the
# order of ldo_reg, the sense node driven from ea_out), "noise" the noise deck (both inputs of the
# gain stage held by sources).

@dataclass(frozen=True)
class ErrorParameters:
    vref: float = quantity("V", "corner: bench reference")
    ratio_error: float = quantity("1", "blocks: (R_upper/R_lower - 1)/2 of the divider at the mid-range point")
    r_upper: float = quantity("Ohm", "blocks: upper leg of the divider, from its voltage and current")
    r_lower: float = quantity("Ohm", "blocks: lower leg of the divider, from vfb and its current")
    offset: float = quantity("V", "blocks: vfb - vref with ea_out at mid-range (0.6 V)")
    swing_ea: tuple = quantity("V", "blocks: ea_out from mid-range to iload_lo, evenly spaced")
    swing_gain: tuple = quantity("V/V", "blocks: DC gain of the gain stage there, loaded by the buffer")
    leak: float = quantity("A", "blocks: current from the test block into vfb at iload_lo")
    load_current: tuple = quantity("A", "blocks: load current at each load point, iload_lo to iload_hi")
    ea_out: tuple = quantity("V", "blocks: ea_out at each load point, evenly spaced")
    stage_gain: tuple = quantity("V/V", "blocks: DC gain of the gain stage at each load point")
    buffer_gain: tuple = quantity("V/V", "blocks: gate over ea_out at each load point")
    pass_gm: tuple = quantity("S", "blocks: pass transconductance at each load point")
    out_conductance: tuple = quantity("S", "blocks: conductance at the pass drain at each load point")

    def __post_init__(self):
        if len(self.swing_ea) != len(self.swing_gain) or len(self.swing_ea) < 2:
            raise ValueError("swing points differ in number or are fewer than two")
        points = (self.load_current, self.ea_out, self.stage_gain, self.buffer_gain, self.pass_gm,
                  self.out_conductance)
        if len({len(values) for values in points}) != 1 or len(self.load_current) < 2:
            raise ValueError("load points differ in number or are fewer than two")
        if any(current <= 0 for current in self.load_current) or any(
                later <= earlier for earlier, later in zip(self.load_current, self.load_current[1:])):
            raise ValueError("load currents must be positive and rise")


@dataclass(frozen=True)
class NoiseParameters:
    frequency: tuple = quantity("Hz", "blocks: grid of the noise band, 10 Hz to 100 kHz")
    stage_noise: tuple = quantity("V/rtHz", "noise: input-referred noise of the gain stage")
    stage_gain: tuple = quantity("V/V", "blocks: gain of the gain stage, complex, on the same grid")
    transconductance: tuple = quantity("S", "blocks: pass current over ea_out through buffer and pass, complex")
    ratio_error: float = quantity("1", "blocks: divider ratio error")
    r_upper: float = quantity("Ohm", "blocks: upper leg of the divider")
    r_lower: float = quantity("Ohm", "blocks: lower leg of the divider")
    out_conductance: float = quantity("S", "blocks: conductance at the pass drain")
    rref: float = quantity("Ohm", "corner: source impedance of the bench reference")
    cout: float = quantity("F", "corner: output capacitor")
    esr: float = quantity("Ohm", "corner: its least ESR, as in the noise bench")
    temp: float = quantity("C", "corner: temperature")


def units(parameters_class):
    return {item.name: (item.metadata["unit"], item.metadata["source"]) for item in fields(parameters_class)}


# DC ERROR

def feedback_factor(ratio_error):
    return 1 / (2 * (1 + ratio_error))


def divider_conductance(parameters):
    return 1 / (parameters.r_upper + parameters.r_lower)


def input_light(parameters):
    """vfb - vref at iload_lo: the offset, less the swing from mid-range over the stage's gain."""
    # ea_out falls as vfb rises; 1/gain is integrated over the swing by trapezoids
    ea, gain = parameters.swing_ea, parameters.swing_gain
    swing = sum((ea[point + 1] - ea[point]) * (1 / gain[point] + 1 / gain[point + 1]) / 2
                for point in range(len(ea) - 1))
    return parameters.offset - swing


def divider_output(vfb, ratio_error, r_upper, leak):
    """VOUT that holds vfb across the divider, with the leakage into vfb through the upper leg."""
    return vfb / feedback_factor(ratio_error) - r_upper * leak


def vout_light(parameters):
    vfb = parameters.vref + input_light(parameters)
    return divider_output(vfb, parameters.ratio_error, parameters.r_upper, parameters.leak)


def loop_transconductance(parameters, point):
    return (feedback_factor(parameters.ratio_error) * parameters.stage_gain[point]
            * parameters.buffer_gain[point] * parameters.pass_gm[point])


def loop_gain(parameters, point):
    open_conductance = parameters.out_conductance[point] + divider_conductance(parameters)
    return loop_transconductance(parameters, point) / open_conductance


def loop_gain_db(parameters, point):
    return 20 * math.log10(loop_gain(parameters, point))


def output_resistance(parameters, point):
    return 1 / (parameters.out_conductance[point] + divider_conductance(parameters)
                + loop_transconductance(parameters, point))


def power_law_area(current_start, current_end, resistance_start, resistance_end):
    """Integral of R over I from start to end, R taken as a power of I between its two ends."""
    span = current_end / current_start
    exponent = math.log(resistance_end / resistance_start) / math.log(span)
    if abs(exponent + 1) < 1e-9:
        return resistance_start * current_start * math.log(span)
    return resistance_start * current_start / (exponent + 1) * (span ** (exponent + 1) - 1)


def load_drop(parameters):
    """VOUT at iload_lo minus VOUT at iload_hi, from the closed-loop output resistance."""
    resistance = [output_resistance(parameters, point) for point in range(len(parameters.load_current))]
    current = parameters.load_current
    return sum(power_law_area(current[point], current[point + 1], resistance[point], resistance[point + 1])
               for point in range(len(current) - 1))


def vout_heavy(parameters):
    return vout_light(parameters) - load_drop(parameters)


def errors(parameters):
    """Signed VOUT - 2 x VREF at iload_lo and iload_hi, in volts."""
    target = 2 * parameters.vref
    return vout_light(parameters) - target, vout_heavy(parameters) - target


def worst_error(error_lo, error_hi):
    return error_lo if abs(error_lo) >= abs(error_hi) else error_hi


def total_error_pct(parameters):
    return 100 * abs(worst_error(*errors(parameters))) / (2 * parameters.vref)


def load_regulation_mv_per_a(parameters):
    span = parameters.load_current[-1] - parameters.load_current[0]
    return 1e3 * load_drop(parameters) / span


def agreement_pct(model_errors, transistor_errors, vref):
    """Largest difference of the signed errors at either load, in percent of 2 x VREF."""
    return 100 * max(abs(model - transistor) for model, transistor in zip(model_errors, transistor_errors)) / (2 * vref)


# NOISE

def thermal_density_squared(resistance, temp):
    return 4 * BOLTZMANN * (temp + KELVIN) * resistance


def closed_loop(parameters, frequency, stage_gain, transconductance):
    """VOUT over a source at the pair's input, through the loop."""
    beta = feedback_factor(parameters.ratio_error)
    omega = 2 * math.pi * frequency
    capacitor_branch = 1 / (parameters.esr + 1 / (1j * omega * parameters.cout))
    impedance = 1 / (parameters.out_conductance + 1 / (parameters.r_upper + parameters.r_lower) + capacitor_branch)
    loop = beta * stage_gain * transconductance * impedance
    return loop / (1 + loop) / beta


def output_noise_density(parameters):
    """Stage noise, divider and reference source impedance at the pair's input, shaped by the loop."""
    divider = parameters.r_upper * parameters.r_lower / (parameters.r_upper + parameters.r_lower)
    resistors = thermal_density_squared(divider + parameters.rref, parameters.temp)
    densities = []
    for frequency, stage, gain, transconductance in zip(parameters.frequency, parameters.stage_noise,
                                                        parameters.stage_gain, parameters.transconductance):
        shape = abs(closed_loop(parameters, frequency, gain, transconductance))
        densities.append(shape * math.sqrt(stage ** 2 + resistors))
    return densities


def integrate(frequency, densities):
    """Trapezoid of the squared density over linear frequency, as an rms value."""
    total = 0.0
    for index in range(1, len(frequency)):
        width = frequency[index] - frequency[index - 1]
        if width <= 0:
            raise ValueError("noise grid must rise")
        total += width * (densities[index] ** 2 + densities[index - 1] ** 2) / 2
    return math.sqrt(total)


def noise_uvrms(parameters):
    if not (len(parameters.frequency) == len(parameters.stage_noise) == len(parameters.stage_gain)
            == len(parameters.transconductance)) or len(parameters.frequency) < 2:
        raise ValueError("noise spectra differ in length or are empty")
    return 1e6 * integrate(parameters.frequency, output_noise_density(parameters))


def complex_values(real_parts, imaginary_parts):
    return tuple(complex(real, imaginary) for real, imaginary in zip(real_parts, imaginary_parts))
