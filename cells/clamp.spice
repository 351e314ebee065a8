* integrator clamp
.subckt clamp out sum vgn vgp vdd vss

* Both devices are driven at the source with the bulk on a rail, so the current rises by a decade per UT*ln(10).
* Their gates come from diode replicas in the bias block, which must stay exact copies of these two devices.

* 2u/1u in two fingers: weak inversion at the 100 nA knee, the shared inner diffusion on sum keeps junction leakage off the capacitor
xmn sum vgn out vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 6u/1u in two fingers: wide enough to pass 0.9 uA by 0.39 V at 85 C while still near weak inversion
xmp sum vgp out vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends clamp
