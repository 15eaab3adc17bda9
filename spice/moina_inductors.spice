* moina_inductors: lumped Lg, Ls and Ld with their loss

* The kit has no inductor model, so each coil is a series L and R with its Q
* set at 5.5 GHz. R carries TopMetal2's 3800 ppm/K (SG13G2 Process
* Specification, sheet resistance temperature coefficients), so Q falls when hot.
* The on-chip coils (Ls, Ld) get a shunt C to vss at each end. We estimate it
* for a TopMetal2 spiral about 11 um above the substrate (3.1 aF/um2 as a
* plate, doubled for fringe): Ld 1.5 nH with 9600 um2 of trace, 30 fF an end,
* and Ls 1.3 nH with 9000 um2, 28 fF an end.

.subckt moina_inductors rf_p rf_n in_p in_n s_p s_n out_p out_n vdd vss

* Lg, 4.3 nH, Q 30
* tunes the 2 Cgd shunt and Cgs to 5.5 GHz
llg_p rf_p lg_p 4.3n
rlg_p lg_p in_p 4.953 tc1=3.8e-3
llg_n rf_n lg_n 4.3n
rlg_n lg_n in_n 4.953 tc1=3.8e-3

* Ls, 1.3 nH, Q 10
* sets the 50 ohm real part a side
lls_p s_p ls_p 1.3n
rls_p ls_p vss 4.492 tc1=3.8e-3
cls_p s_p vss 28f
lls_n s_n ls_n 1.3n
rls_n ls_n vss 4.492 tc1=3.8e-3
cls_n s_n vss 28f

* Ld, 1.5 nH, Q 10
lld_p vdd ld_p 1.5n
rld_p ld_p out_p 5.184 tc1=3.8e-3
cld_p out_p vss 30f
lld_n vdd ld_n 1.5n
rld_n ld_n out_n 5.184 tc1=3.8e-3
cld_n out_n vss 30f
cld_vdd vdd vss 60f

.ends moina_inductors
