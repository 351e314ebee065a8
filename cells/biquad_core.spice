* biquad_core: Tow-Thomas band-pass core with its calibration switches
.subckt biquad_core vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd vss

* Bias, vcm and clamp gate lines
xbias vcm vbn vgn vgp vdd vss bias

* Lossy summing integrator, band-pass output
xota1 vcm n1 vout vbn vdd vss ota
xtrim1 vout n1 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd vss trim_array
xclamp1 vout n1 vgn vgp vdd vss clamp

* Integrator, low-pass node v2
xota2 vcm n2 v2 vbn vdd vss ota
xtrim2 v2 n2 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5 vdd vss trim_array
xclamp2 v2 n2 vgn vgp vdd vss clamp

* Unity inverter, v3 = -v2
xota3 vcm n3 v3 vbn vdd vss ota

* Zero-crossing comparator on v2
xcmp v2 vcm cmp_raw cmp_en_g vbn vdd vss comparator
xcmpbuf cmp cmp_raw vdd vss sg13g2_buf_1

* R12, v1 to n2, four 250 k units
xr12a vout r12_1 vss rhigh w=1u l=169u
xr12b r12_1 r12_2 vss rhigh w=1u l=169u
xr12c r12_2 r12_3 vss rhigh w=1u l=169u
xr12d r12_3 n2 vss rhigh w=1u l=169u

* R23, v2 to n3
xr23a v2 r23_1 vss rhigh w=1u l=169u
xr23b r23_1 r23_2 vss rhigh w=1u l=169u
xr23c r23_2 r23_3 vss rhigh w=1u l=169u
xr23d r23_3 n3 vss rhigh w=1u l=169u

* R33, n3 to v3
xr33a n3 r33_1 vss rhigh w=1u l=169u
xr33b r33_1 r33_2 vss rhigh w=1u l=169u
xr33c r33_2 r33_3 vss rhigh w=1u l=169u
xr33d r33_3 v3 vss rhigh w=1u l=169u

* R31, v3 to n1
xr31a v3 r31_1 vss rhigh w=1u l=169u
xr31b r31_1 r31_2 vss rhigh w=1u l=169u
xr31c r31_2 r31_3 vss rhigh w=1u l=169u
xr31d r31_3 n1 vss rhigh w=1u l=169u

* Phase lead across R31
* About 0.5 pF cancels the excess phase of the three amplifiers at f0.
xclead v3 n1 cap_cmim w=18.2u l=18.2u

* RQ, 20 units from v1, then S_Q at the summing node
xrq1 vout rq_1 vss rhigh w=1u l=169u
xrq2 rq_1 rq_2 vss rhigh w=1u l=169u
xrq3 rq_2 rq_3 vss rhigh w=1u l=169u
xrq4 rq_3 rq_4 vss rhigh w=1u l=169u
xrq5 rq_4 rq_5 vss rhigh w=1u l=169u
xrq6 rq_5 rq_6 vss rhigh w=1u l=169u
xrq7 rq_6 rq_7 vss rhigh w=1u l=169u
xrq8 rq_7 rq_8 vss rhigh w=1u l=169u
xrq9 rq_8 rq_9 vss rhigh w=1u l=169u
xrq10 rq_9 rq_10 vss rhigh w=1u l=169u
xrq11 rq_10 rq_11 vss rhigh w=1u l=169u
xrq12 rq_11 rq_12 vss rhigh w=1u l=169u
xrq13 rq_12 rq_13 vss rhigh w=1u l=169u
xrq14 rq_13 rq_14 vss rhigh w=1u l=169u
xrq15 rq_14 rq_15 vss rhigh w=1u l=169u
xrq16 rq_15 rq_16 vss rhigh w=1u l=169u
xrq17 rq_16 rq_17 vss rhigh w=1u l=169u
xrq18 rq_17 rq_18 vss rhigh w=1u l=169u
xrq19 rq_18 rq_19 vss rhigh w=1u l=169u
xrq20 rq_19 rq_sw vss rhigh w=1u l=169u
* Sits at vcm, so 0.54 V of gate drive is always there; 10 k against 5 M
xsq rq_sw q_g n1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* R_in, 20 units from vin, then S_in at the summing node
xrin1 vin rin_1 vss rhigh w=1u l=169u
xrin2 rin_1 rin_2 vss rhigh w=1u l=169u
xrin3 rin_2 rin_3 vss rhigh w=1u l=169u
xrin4 rin_3 rin_4 vss rhigh w=1u l=169u
xrin5 rin_4 rin_5 vss rhigh w=1u l=169u
xrin6 rin_5 rin_6 vss rhigh w=1u l=169u
xrin7 rin_6 rin_7 vss rhigh w=1u l=169u
xrin8 rin_7 rin_8 vss rhigh w=1u l=169u
xrin9 rin_8 rin_9 vss rhigh w=1u l=169u
xrin10 rin_9 rin_10 vss rhigh w=1u l=169u
xrin11 rin_10 rin_11 vss rhigh w=1u l=169u
xrin12 rin_11 rin_12 vss rhigh w=1u l=169u
xrin13 rin_12 rin_13 vss rhigh w=1u l=169u
xrin14 rin_13 rin_14 vss rhigh w=1u l=169u
xrin15 rin_14 rin_15 vss rhigh w=1u l=169u
xrin16 rin_15 rin_16 vss rhigh w=1u l=169u
xrin17 rin_16 rin_17 vss rhigh w=1u l=169u
xrin18 rin_17 rin_18 vss rhigh w=1u l=169u
xrin19 rin_18 rin_19 vss rhigh w=1u l=169u
xrin20 rin_19 rin_sw vss rhigh w=1u l=169u
xsin rin_sw in_g n1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* R_neg, 40 units from v3, then S_neg at n2
* Gives the undamped loop a 1/Q of -0.1 during calibration.
xrn1 v3 rn_1 vss rhigh w=1u l=169u
xrn2 rn_1 rn_2 vss rhigh w=1u l=169u
xrn3 rn_2 rn_3 vss rhigh w=1u l=169u
xrn4 rn_3 rn_4 vss rhigh w=1u l=169u
xrn5 rn_4 rn_5 vss rhigh w=1u l=169u
xrn6 rn_5 rn_6 vss rhigh w=1u l=169u
xrn7 rn_6 rn_7 vss rhigh w=1u l=169u
xrn8 rn_7 rn_8 vss rhigh w=1u l=169u
xrn9 rn_8 rn_9 vss rhigh w=1u l=169u
xrn10 rn_9 rn_10 vss rhigh w=1u l=169u
xrn11 rn_10 rn_11 vss rhigh w=1u l=169u
xrn12 rn_11 rn_12 vss rhigh w=1u l=169u
xrn13 rn_12 rn_13 vss rhigh w=1u l=169u
xrn14 rn_13 rn_14 vss rhigh w=1u l=169u
xrn15 rn_14 rn_15 vss rhigh w=1u l=169u
xrn16 rn_15 rn_16 vss rhigh w=1u l=169u
xrn17 rn_16 rn_17 vss rhigh w=1u l=169u
xrn18 rn_17 rn_18 vss rhigh w=1u l=169u
xrn19 rn_18 rn_19 vss rhigh w=1u l=169u
xrn20 rn_19 rn_20 vss rhigh w=1u l=169u
xrn21 rn_20 rn_21 vss rhigh w=1u l=169u
xrn22 rn_21 rn_22 vss rhigh w=1u l=169u
xrn23 rn_22 rn_23 vss rhigh w=1u l=169u
xrn24 rn_23 rn_24 vss rhigh w=1u l=169u
xrn25 rn_24 rn_25 vss rhigh w=1u l=169u
xrn26 rn_25 rn_26 vss rhigh w=1u l=169u
xrn27 rn_26 rn_27 vss rhigh w=1u l=169u
xrn28 rn_27 rn_28 vss rhigh w=1u l=169u
xrn29 rn_28 rn_29 vss rhigh w=1u l=169u
xrn30 rn_29 rn_30 vss rhigh w=1u l=169u
xrn31 rn_30 rn_31 vss rhigh w=1u l=169u
xrn32 rn_31 rn_32 vss rhigh w=1u l=169u
xrn33 rn_32 rn_33 vss rhigh w=1u l=169u
xrn34 rn_33 rn_34 vss rhigh w=1u l=169u
xrn35 rn_34 rn_35 vss rhigh w=1u l=169u
xrn36 rn_35 rn_36 vss rhigh w=1u l=169u
xrn37 rn_36 rn_37 vss rhigh w=1u l=169u
xrn38 rn_37 rn_38 vss rhigh w=1u l=169u
xrn39 rn_38 rn_39 vss rhigh w=1u l=169u
xrn40 rn_39 rn_sw vss rhigh w=1u l=169u
xsneg rn_sw neg_g n2 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Kick capacitor
* 0.5 pF stepped by a full rail moves v2 by about 35 mV.
xck kick_g n2 cap_cmim w=18.2u l=18.2u

* Switch drivers
xdt0 b0 t0 vdd vss sg13g2_buf_1
xdt1 b1 t1 vdd vss sg13g2_buf_1
xdt2 b2 t2 vdd vss sg13g2_buf_1
xdt3 b3 t3 vdd vss sg13g2_buf_1
xdt4 b4 t4 vdd vss sg13g2_buf_1
xdt5 b5 t5 vdd vss sg13g2_buf_1
xdn0 bn0 t0 vdd vss sg13g2_inv_1
xdn1 bn1 t1 vdd vss sg13g2_inv_1
xdn2 bn2 t2 vdd vss sg13g2_inv_1
xdn3 bn3 t3 vdd vss sg13g2_inv_1
xdn4 bn4 t4 vdd vss sg13g2_inv_1
xdn5 bn5 t5 vdd vss sg13g2_inv_1
xdin in_g in_on vdd vss sg13g2_buf_1
xdq q_g q_on vdd vss sg13g2_buf_1
xdneg neg_g neg_on vdd vss sg13g2_buf_1
xdcmp cmp_en_g cmp_en vdd vss sg13g2_buf_1
xdkick kick_g kick vdd vss sg13g2_buf_1

* Wire load estimates
cw_n1 n1 vss 20f
cw_n2 n2 vss 20f
cw_n3 n3 vss 10f
cw_v1 vout vss 40f
cw_v2 v2 vss 40f
cw_v3 v3 vss 30f
cw_vcm vcm vss 60f
cw_vbn vbn vss 60f
cw_vgn vgn vss 30f
cw_vgp vgp vss 30f
cw_b0 b0 vss 15f
cw_b1 b1 vss 15f
cw_b2 b2 vss 15f
cw_b3 b3 vss 15f
cw_b4 b4 vss 15f
cw_b5 b5 vss 15f
cw_bn0 bn0 vss 15f
cw_bn1 bn1 vss 15f
cw_bn2 bn2 vss 15f
cw_bn3 bn3 vss 15f
cw_bn4 bn4 vss 15f
cw_bn5 bn5 vss 15f
cw_kick kick_g vss 5f
cw_cmp cmp_raw vss 5f
.ends biquad_core
