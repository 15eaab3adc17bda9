* 100 ohm differential RF source; each bench sets the EMF vrf from emf to 0
* The source resistors are noiseless, so NF adds their 290 K noise analytically
erf_p src_p 0 emf 0 0.5
erf_n src_n 0 emf 0 -0.5
rrf_p src_p port_p 50 noisy=0
rrf_n src_n port_n 50 noisy=0
