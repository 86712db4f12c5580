# dac bench: timestep too small at slow

After the X pair went from 16 to 32 instances a side, the dac bench stopped at slow in CI with "Timestep too small" 0.93 ns into its transient, on one npn13G2 instance of the extracted core. The operating point had converged, and tt and fast ran. Nothing in the trim DAC had changed.

Solving the same deck with KLU (`option klu` in its control block) ran it at tt, slow and fast: range 59.1, 63.8 and 51.8 mV, half-step residual 0.47, 0.51 and 0.41 mV (`signoff sim signoff/apace_quad.toml dac --corner slow,tt,fast`). The whole-circuit decks already use KLU.
