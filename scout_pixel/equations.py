# ==========================================================================
# equations.py : first sizes from hand equations
# ==========================================================================

import math
from dataclasses import dataclass

# LED, six in parallel
LED_COUNT       = 6
LED_CAPACITANCE = 85e-15
LED_OFF_POINT   = (2.75, 200e-9)
LED_ON_POINT    = (5.00, 384e-6)
CATHODE         = -2.75

# ON current and its limits
ION_UA     = 384.0
ION_MIN_UA = 345.6
ION_MAX_UA = 422.4


@dataclass(frozen=True)
class LedFit:
    saturation_current: float
    emission_voltage:   float

    def current(self, voltage):
        return self.saturation_current * (math.exp(voltage / self.emission_voltage) - 1.0)

    def voltage(self, current):
        return self.emission_voltage * math.log(current / self.saturation_current + 1.0)


def led_fit(low=LED_OFF_POINT, high=LED_ON_POINT):
    (v_low, i_low), (v_high, i_high) = low, high
    emission = (v_high - v_low) / math.log(i_high / i_low)
    for _ in range(50):
        saturation = i_low / (math.exp(v_low / emission) - 1.0)
        ratio = (i_high / saturation + 1.0)
        emission = v_high / math.log(ratio)
    saturation = i_low / (math.exp(v_low / emission) - 1.0)
    return LedFit(saturation, emission)
