linear two-stage follower broken by the Tian probe
* Regenerate the run files from this folder with ngspice -b linear_follower.cir

* PROBE
Vinj y x dc 0 ac {vac}
Iinj 0 x dc 0 ac {iac}
.param vac=1 iac=0

* INPUT SIDE
Rs y n 1k
Rin n 0 1meg
Cin n 0 2p

* GAIN STAGES
G1 m 0 n 0 1m
Rm m 0 1meg
Cm m 0 159p
G2 x 0 0 m 5m

* OUTPUT SIDE
Rl x 0 2k
Cl x 0 8p
Rf x y 1meg

.control
set wr_vecnames
set wr_singlescale
ac dec 25 10 1g
wrdata tian_v.dat v(x) v(y) i(vinj)
alterparam vac=0
alterparam iac=1
reset
ac dec 25 10 1g
wrdata tian_i.dat v(x) v(y) i(vinj)
.endc
.end
