moina reader case, four-port s-parameters of a lossy coupled network
v1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50
rin rf_p rf_n 150
rp rf_p out_p 80
rn rf_n out_n 120
lp out_p 0 5n
cn out_n 0 0.3p
rx rf_p out_n 400
.control
sp lin 6 0.1e9 20e9
write sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
