* trim_array: integrator capacitor, 9.9 pF plus code x 0.28 pF
.subckt trim_array out sum b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd vss

* Fixed part, three 3.3 pF plates
* 46.85 um square is 3.3 pF at 1.5 fF/um2, and three keep each plate under the 5625 um2 MIM limit
xcf1 sum out cap_cmim w=46.85u l=46.85u
xcf2 sum out cap_cmim w=46.85u l=46.85u
xcf3 sum out cap_cmim w=46.85u l=46.85u

* Series switches, x to sum
* These sit at vcm with only vdd/2 of gate drive. L = 0.5 um avoids the higher threshold of
* short channels, and W is set so that Ron x C stays near 5 ns at slow_cold against the 10 ns limit.
xms0 x0 b0 sum vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1 x1 b1 sum vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 x2 b2 sum vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xms3 x3 b3 sum vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms4 x4 b4 sum vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms5 x5 b5 sum vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Shorting gates, x to out
* Minimum size, because they carry no signal current and their junctions load x
xmn0 x0 bn0 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp0 x0 b0 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 x1 bn1 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 x1 b1 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 x2 bn2 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 x2 b2 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 x3 bn3 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp3 x3 b3 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4 x4 bn4 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4 x4 b4 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn5 x5 bn5 out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp5 x5 b5 out vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Unit capacitors, 0.28 pF each
* 13.61 um square gives 0.28 pF with the edge term, top plate on x
xc0_1 x0 out cap_cmim w=13.61u l=13.61u

xc1_1 x1 out cap_cmim w=13.61u l=13.61u
xc1_2 x1 out cap_cmim w=13.61u l=13.61u

xc2_1 x2 out cap_cmim w=13.61u l=13.61u
xc2_2 x2 out cap_cmim w=13.61u l=13.61u
xc2_3 x2 out cap_cmim w=13.61u l=13.61u
xc2_4 x2 out cap_cmim w=13.61u l=13.61u

xc3_1 x3 out cap_cmim w=13.61u l=13.61u
xc3_2 x3 out cap_cmim w=13.61u l=13.61u
xc3_3 x3 out cap_cmim w=13.61u l=13.61u
xc3_4 x3 out cap_cmim w=13.61u l=13.61u
xc3_5 x3 out cap_cmim w=13.61u l=13.61u
xc3_6 x3 out cap_cmim w=13.61u l=13.61u
xc3_7 x3 out cap_cmim w=13.61u l=13.61u
xc3_8 x3 out cap_cmim w=13.61u l=13.61u

xc4_1 x4 out cap_cmim w=13.61u l=13.61u
xc4_2 x4 out cap_cmim w=13.61u l=13.61u
xc4_3 x4 out cap_cmim w=13.61u l=13.61u
xc4_4 x4 out cap_cmim w=13.61u l=13.61u
xc4_5 x4 out cap_cmim w=13.61u l=13.61u
xc4_6 x4 out cap_cmim w=13.61u l=13.61u
xc4_7 x4 out cap_cmim w=13.61u l=13.61u
xc4_8 x4 out cap_cmim w=13.61u l=13.61u
xc4_9 x4 out cap_cmim w=13.61u l=13.61u
xc4_10 x4 out cap_cmim w=13.61u l=13.61u
xc4_11 x4 out cap_cmim w=13.61u l=13.61u
xc4_12 x4 out cap_cmim w=13.61u l=13.61u
xc4_13 x4 out cap_cmim w=13.61u l=13.61u
xc4_14 x4 out cap_cmim w=13.61u l=13.61u
xc4_15 x4 out cap_cmim w=13.61u l=13.61u
xc4_16 x4 out cap_cmim w=13.61u l=13.61u

xc5_1 x5 out cap_cmim w=13.61u l=13.61u
xc5_2 x5 out cap_cmim w=13.61u l=13.61u
xc5_3 x5 out cap_cmim w=13.61u l=13.61u
xc5_4 x5 out cap_cmim w=13.61u l=13.61u
xc5_5 x5 out cap_cmim w=13.61u l=13.61u
xc5_6 x5 out cap_cmim w=13.61u l=13.61u
xc5_7 x5 out cap_cmim w=13.61u l=13.61u
xc5_8 x5 out cap_cmim w=13.61u l=13.61u
xc5_9 x5 out cap_cmim w=13.61u l=13.61u
xc5_10 x5 out cap_cmim w=13.61u l=13.61u
xc5_11 x5 out cap_cmim w=13.61u l=13.61u
xc5_12 x5 out cap_cmim w=13.61u l=13.61u
xc5_13 x5 out cap_cmim w=13.61u l=13.61u
xc5_14 x5 out cap_cmim w=13.61u l=13.61u
xc5_15 x5 out cap_cmim w=13.61u l=13.61u
xc5_16 x5 out cap_cmim w=13.61u l=13.61u
xc5_17 x5 out cap_cmim w=13.61u l=13.61u
xc5_18 x5 out cap_cmim w=13.61u l=13.61u
xc5_19 x5 out cap_cmim w=13.61u l=13.61u
xc5_20 x5 out cap_cmim w=13.61u l=13.61u
xc5_21 x5 out cap_cmim w=13.61u l=13.61u
xc5_22 x5 out cap_cmim w=13.61u l=13.61u
xc5_23 x5 out cap_cmim w=13.61u l=13.61u
xc5_24 x5 out cap_cmim w=13.61u l=13.61u
xc5_25 x5 out cap_cmim w=13.61u l=13.61u
xc5_26 x5 out cap_cmim w=13.61u l=13.61u
xc5_27 x5 out cap_cmim w=13.61u l=13.61u
xc5_28 x5 out cap_cmim w=13.61u l=13.61u
xc5_29 x5 out cap_cmim w=13.61u l=13.61u
xc5_30 x5 out cap_cmim w=13.61u l=13.61u
xc5_31 x5 out cap_cmim w=13.61u l=13.61u
xc5_32 x5 out cap_cmim w=13.61u l=13.61u

* Wire load estimates
* The Metal5 bottom plates, about 18000 um2 at 7 aF/um2 to substrate, all hang on out.
cw_sum sum vss 30f
cw_out out vss 150f
cw_x0 x0 vss 2f
cw_x1 x1 vss 3f
cw_x2 x2 vss 4f
cw_x3 x3 vss 6f
cw_x4 x4 vss 10f
cw_x5 x5 vss 18f
.ends trim_array
