moina reader case, ac of a passive differential port
vs ep en dc 0 ac 1
rg en 0 1e9 noisy=0
rsp ep rf_p 50 noisy=0
rsn en rf_n 50 noisy=0
rin rf_p rf_n 150
cin rf_p rf_n 0.1p
rop rf_p out_p 50
ron rf_n out_n 50
cl out_p out_n 0.2p
.control
ac lin 15 5e9 6e9
let vin_d = v(rf_p,rf_n)
let vout_d = v(out_p,out_n)
write ac.raw vin_d vout_d
.endc
.end
