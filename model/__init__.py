"""majclk loop model: fitted parameters, the calibration arithmetic, the sampled z-domain loop,
the cycle-by-cycle time model and the sequencer model (docs/calibration.md)."""
