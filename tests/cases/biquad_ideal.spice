* Ideal Tow-Thomas stand-in for biquad_core, values from the core_* parameters of the deck
.subckt biquad_core vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd vss
evcm vcm vss vdd vss 0.5
rcmp cmp vss 1meg

* trim code
bcode code vss v = (v(t0, vss) > v(vdd, vss) / 2 ? 1 : 0) + (v(t1, vss) > v(vdd, vss) / 2 ? 2 : 0)
+ + (v(t2, vss) > v(vdd, vss) / 2 ? 4 : 0) + (v(t3, vss) > v(vdd, vss) / 2 ? 8 : 0)
+ + (v(t4, vss) > v(vdd, vss) / 2 ? 16 : 0) + (v(t5, vss) > v(vdd, vss) / 2 ? 32 : 0)

* lossy integrator, C1 = core_cfixed + code x core_cunit
* The amplifiers drive through 1 kohm so that a .ic can still set their outputs.
* The code part of C1 is one capacitor driven by the swing scaled by the code.
eamp1 drive1 vss vcm n1 1e5
rout1 drive1 vout 1k
c1 vout n1 {core_cfixed}
bscale scaled vss v = v(n1, vss) + v(code, vss) * v(vout, n1)
c1code scaled n1 {core_cunit}
rq vout n1 {core_rq}
rin vin n1 {core_rin}
r31 v3 n1 {core_r}

* integrator
eamp2 drive2 vss vcm n2 1e5
rout2 drive2 v2 1k
c2 v2 n2 {core_c2}
r12 vout n2 {core_r}

* inverter
eamp3 v3 vss vcm n3 1e5
r23 v2 n3 {core_r}
r33 n3 v3 {core_r}
.ends biquad_core
