* moina modes bench with a -40 dBm tone over the last 20 ns of each dwell

.include modes.spice
.param tone_window=1

* Trapezoidal steps for the bursts. Gear's damping at 40 steps a period took
* 0.27 dB off the high-gain tone at tt, where 80 steps a period with gear and
* 40 with trapezoidal steps agree within 0.04 dB in every mode. The mode
* changes settle within 0.06 ns of the gear run.
.option method=trap
