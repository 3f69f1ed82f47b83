* BIAS CORE LEVEL
* Voltage across Rb at tt. A core below half of it has not started.
.csparam vcore_design=0.0876
* CALIBRATION OSCILLATOR
* Oscillation frequency over the bandpass f0 (AC fit) at the same loop code, at tt, the mean of
* loop codes 0, 64 and 127 (0.9581, 0.9855 and 0.9909), the oscillation counted from the
* comparator's edges, from `signoff sim signoff/karbiquad.toml osc --corner tt -j 1` of
* 2026-12-25 with kbq_comp in the filter. The osc bench divides by it. The tuning logic's target
* count over four periods of 32.768 kHz is this ratio times 1.000 MHz times 4 / 32768 Hz: 119.4.
.csparam osc_ratio=0.97817
