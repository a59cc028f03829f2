# ============================================================================
# model      Sampled loop model of the quelldrift PLL
# ============================================================================

from quelldrift.model.figures import (agreement, integrated_rms, jitter_budget, jitter_ps,
                                      output_timing_densities, phase_noise_dbc,
                                      ripple_fundamental, settling_time,
                                      spur_dbc)
from quelldrift.model.linear import (bandwidth_extremes, bandwidth_hz, closed_loop, crossover_hz,
                                     local_slopes, open_loop, open_loop_delayed, peaking_db,
                                     phase_margin_deg, worst_phase_margin)
from quelldrift.model.parameters import (LoopParameters, ModelError, NoiseSources, Spectrum,
                                         TuningCurve, oscillator_phase_from_isf)
from quelldrift.model.sampled import (Trace, frequency_shift, frequency_step, linear_phase_step,
                                      linear_response, lock_transient, phase_shift, phase_step,
                                      simulate, vtune_between)
