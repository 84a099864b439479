Model compression at the RF rate
================================

The model's first odd compression, vsat tanh(v / vsat) with vsat set from the DC sweep at RFG with the LO at its peak, acted on the commutated signal ahead of the IF pole. There the signal still holds its RF-rate products, whose peaks reach the static gain times the RF amplitude, about twice the IF amplitude. The model's gain fell 0.8 dB already at -20 dBm (P1dB near -19 dBm at tt), while the transistors compress at -13.1 dBm.

Cause
  The IF capacitors at IFC filter the RF-rate products, so the swing that the PMOS loads and the switches see is the IF swing alone. The static sweep compresses the same way, because with the LO held at its peak its output is the IF swing. Compressing ahead of the pole therefore double-counts the peaks.

Fix
  vsat is referred to the output (the DC sweep's 1 dB input amplitude times its small-signal gain, 0.40 V at tt) and the tanh acts after the IF pole. The model then gives a P1dB near -15 dBm at tt against -13.1 dBm from the transistors. P1dB of the model is printed by the model bench beside the compression bench's figure and gates nothing.
