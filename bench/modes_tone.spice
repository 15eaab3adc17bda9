* moina modes bench with a -40 dBm tone through the whole sequence

.include modes.spice
.param tone_continuous=1
