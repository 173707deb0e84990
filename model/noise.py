# Output noise from the input-referred density

import numpy as np
from scipy.integrate import trapezoid


def output_sigma(frequency, input_density, transfer):
    """RMS output voltage of an input current density (A/rtHz) through a transfer (V/A)."""
    output_power = (input_density * np.abs(transfer)) ** 2
    return np.sqrt(trapezoid(output_power, frequency))


def resistor_current_density(resistance, temperature_k):
    """Thermal noise current of a resistor, sqrt(4kT/R)."""
    boltzmann = 1.380649e-23
    return np.sqrt(4 * boltzmann * temperature_k / resistance)
