Model compression at the RF rate
================================

The model's first odd compression, vsat tanh(v / vsat) with vsat set from the DC sweep at RFG with the LO at its peak, acted on the commutated signal ahead of the IF pole. There the signal still holds its RF-rate products, whose peaks reach the static gain times the RF amplitude, about twice the IF amplitude. With the parameters of the model bench's block runs at tt, the model in bench/model_mixing.sp, run by hand, lost 0.8 dB already at -20 dBm (P1dB near -19 dBm), while the extracted core compresses at -13.1 dBm (compression bench in CI).

Cause
  The IF capacitors at IFC filter the RF-rate products, so the swing that the PMOS loads and the switches see is the IF swing alone. The static sweep compresses the same way, because with the LO held at its peak its output is the IF swing. Compressing ahead of the pole therefore double-counts the peaks.

Fix
  vsat is referred to the output (the DC sweep's 1 dB input amplitude times its small-signal gain, 0.40 V at tt) and the tanh acts after the IF pole. The model then gives a P1dB of -14.9 dBm at tt (model bench in the CI run whose time the note on CI time records) against -13.1 dBm from the extracted core. P1dB of the model is printed by the model bench beside the compression bench's figure and gates nothing.
