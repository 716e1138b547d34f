* descant-trip bench fixtures: reference source, photodiode, logic drive and load

* I_REF source: wide-swing cascoded PMOS mirror from vdd, 1:1
* Its output resistance is printed by the supply bench (iref_rout_gohm, at least 0.5 Gohm).
* The cascode gate sits 0.75 V below vdd so the pin can rise to about vdd - 0.3 V.
.subckt iref_source vdd vss out iset=1u
iset p1 vss {iset}
cset p1 vdd 1p
vcas cas vss {vdd-0.75}
xr1 r1 p1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xr2 p1 cas r1 vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xo1 o1 p1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xo2 out cas o1 vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends iref_source

* photodiode: signal current into the pin (1 uA per volt of sig) beside 5 pF
.subckt photodiode in vss sig
gpd vss in sig vss 1u
cpd in vss 5p
.ends photodiode

* one code word from the control logic, through 2 kohm with 2 ns edges
* The word changes from first to second at tchange, which benches keep inside power-down.
.subckt code_word b5 b4 b3 b2 b1 b0 vss level=1.2 first=0 second=0 tchange=1
.param f5={floor(first/32)-2*floor(first/64)} s5={floor(second/32)-2*floor(second/64)}
.param f4={floor(first/16)-2*floor(first/32)} s4={floor(second/16)-2*floor(second/32)}
.param f3={floor(first/8)-2*floor(first/16)} s3={floor(second/8)-2*floor(second/16)}
.param f2={floor(first/4)-2*floor(first/8)} s2={floor(second/4)-2*floor(second/8)}
.param f1={floor(first/2)-2*floor(first/4)} s1={floor(second/2)-2*floor(second/4)}
.param f0={first-2*floor(first/2)} s0={second-2*floor(second/2)}
v5 d5 vss pwl(0 {level*f5} {tchange} {level*f5} {tchange+2n} {level*s5})
v4 d4 vss pwl(0 {level*f4} {tchange} {level*f4} {tchange+2n} {level*s4})
v3 d3 vss pwl(0 {level*f3} {tchange} {level*f3} {tchange+2n} {level*s3})
v2 d2 vss pwl(0 {level*f2} {tchange} {level*f2} {tchange+2n} {level*s2})
v1 d1 vss pwl(0 {level*f1} {tchange} {level*f1} {tchange+2n} {level*s1})
v0 d0 vss pwl(0 {level*f0} {tchange} {level*f0} {tchange+2n} {level*s0})
r5 d5 b5 2k
r4 d4 b4 2k
r3 d3 b3 2k
r2 d2 b2 2k
r1 d1 b1 2k
r0 d0 b0 2k
.ends code_word

* logic input on the digital supply, the load of out
.subckt logic_load dvdd vss a
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp y a dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
cy y vss 2f
.ends logic_load
