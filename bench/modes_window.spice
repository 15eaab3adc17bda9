* moina modes bench with a -40 dBm tone over the last 20 ns of each dwell

.include modes.spice
.param tone_window=1
