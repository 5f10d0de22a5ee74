# ------------------------------------------------------------------------------
# reference_loop.py   ideal difference equations of the loop in Python
# ------------------------------------------------------------------------------
import math

import numpy as np

SAMPLE_RATE = {"quiet": 1.28e6, "fast": 5.12e6}
OVERSAMPLING = {"quiet": 128, "fast": 64}
RESONATOR = {"quiet": 0.0005, "fast": 0.002}


def ideal_loop(mode, clocks, amplitude=0.0, frequency=0.0, dc=0.0):
    """Return the bits (+1, -1) and the peak |x1| and |x2| of the ideal loop."""
    fs = SAMPLE_RATE[mode]
    g = RESONATOR[mode]
    a1, b1, a2, b2, vref = 0.2, 0.2, 0.4, 0.16, 0.6

    # Same operation order as the model, so that the two agree bit for bit
    x1 = x2 = 0.0
    x1_peak = x2_peak = 0.0
    bits = np.empty(clocks, dtype=np.int8)
    for n in range(clocks):
        u = dc + amplitude * math.sin(2.0 * math.pi * (frequency * n / fs))
        y = 1.0 if x2 >= 0.0 else -1.0
        bits[n] = y
        delta1 = a1 * u - b1 * vref * y - g * x2
        delta2 = a2 * x1 - b2 * vref * y
        x1 = x1 + delta1
        x2 = x2 + delta2
        x1_peak = max(x1_peak, abs(x1))
        x2_peak = max(x2_peak, abs(x2))
    return bits, x1_peak, x2_peak
