* Eggref bandgap core

.subckt eggref_core VREF X Y VSS

* Q1, one unit against Q2's 24
XQ1 VSS VSS X sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 24 units for the ln 24 of delta VBE
* Keep the 24 units as separate instances, because mult is ignored for the current.
XQ2_1 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 string, 55 units, equal to R2
* Every unit is 1.82 kohm at tt 27 C, of which about 160 ohm is the two heads.
XR1_1 VREF string1_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_2 string1_1 string1_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_3 string1_2 string1_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_4 string1_3 string1_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_5 string1_4 string1_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_6 string1_5 string1_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_7 string1_6 string1_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_8 string1_7 string1_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_9 string1_8 string1_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_10 string1_9 string1_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_11 string1_10 string1_11 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_12 string1_11 string1_12 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_13 string1_12 string1_13 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_14 string1_13 string1_14 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_15 string1_14 string1_15 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_16 string1_15 string1_16 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_17 string1_16 string1_17 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_18 string1_17 string1_18 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_19 string1_18 string1_19 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_20 string1_19 string1_20 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_21 string1_20 string1_21 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_22 string1_21 string1_22 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_23 string1_22 string1_23 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_24 string1_23 string1_24 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_25 string1_24 string1_25 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_26 string1_25 string1_26 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_27 string1_26 string1_27 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_28 string1_27 string1_28 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_29 string1_28 string1_29 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_30 string1_29 string1_30 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_31 string1_30 string1_31 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_32 string1_31 string1_32 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_33 string1_32 string1_33 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_34 string1_33 string1_34 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_35 string1_34 string1_35 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_36 string1_35 string1_36 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_37 string1_36 string1_37 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_38 string1_37 string1_38 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_39 string1_38 string1_39 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_40 string1_39 string1_40 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_41 string1_40 string1_41 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_42 string1_41 string1_42 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_43 string1_42 string1_43 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_44 string1_43 string1_44 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_45 string1_44 string1_45 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_46 string1_45 string1_46 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_47 string1_46 string1_47 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_48 string1_47 string1_48 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_49 string1_48 string1_49 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_50 string1_49 string1_50 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_51 string1_50 string1_51 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_52 string1_51 string1_52 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_53 string1_52 string1_53 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_54 string1_53 string1_54 VSS sky130_fd_pr__res_high_po w=2 l=10
XR1_55 string1_54 X VSS sky130_fd_pr__res_high_po w=2 l=10

* R2 string, 55 units, R2/R3 = 55/9 for zero slope near 40 C
XR2_1 VREF string2_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_2 string2_1 string2_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_3 string2_2 string2_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_4 string2_3 string2_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_5 string2_4 string2_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_6 string2_5 string2_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_7 string2_6 string2_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_8 string2_7 string2_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_9 string2_8 string2_9 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_10 string2_9 string2_10 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_11 string2_10 string2_11 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_12 string2_11 string2_12 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_13 string2_12 string2_13 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_14 string2_13 string2_14 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_15 string2_14 string2_15 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_16 string2_15 string2_16 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_17 string2_16 string2_17 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_18 string2_17 string2_18 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_19 string2_18 string2_19 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_20 string2_19 string2_20 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_21 string2_20 string2_21 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_22 string2_21 string2_22 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_23 string2_22 string2_23 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_24 string2_23 string2_24 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_25 string2_24 string2_25 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_26 string2_25 string2_26 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_27 string2_26 string2_27 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_28 string2_27 string2_28 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_29 string2_28 string2_29 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_30 string2_29 string2_30 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_31 string2_30 string2_31 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_32 string2_31 string2_32 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_33 string2_32 string2_33 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_34 string2_33 string2_34 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_35 string2_34 string2_35 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_36 string2_35 string2_36 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_37 string2_36 string2_37 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_38 string2_37 string2_38 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_39 string2_38 string2_39 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_40 string2_39 string2_40 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_41 string2_40 string2_41 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_42 string2_41 string2_42 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_43 string2_42 string2_43 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_44 string2_43 string2_44 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_45 string2_44 string2_45 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_46 string2_45 string2_46 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_47 string2_46 string2_47 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_48 string2_47 string2_48 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_49 string2_48 string2_49 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_50 string2_49 string2_50 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_51 string2_50 string2_51 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_52 string2_51 string2_52 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_53 string2_52 string2_53 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_54 string2_53 string2_54 VSS sky130_fd_pr__res_high_po w=2 l=10
XR2_55 string2_54 Y VSS sky130_fd_pr__res_high_po w=2 l=10

* R3 string, 9 units, 16.4 kohm for 5 uA a branch
XR3_1 Y string3_1 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_2 string3_1 string3_2 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_3 string3_2 string3_3 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_4 string3_3 string3_4 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_5 string3_4 string3_5 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_6 string3_5 string3_6 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_7 string3_6 string3_7 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_8 string3_7 string3_8 VSS sky130_fd_pr__res_high_po w=2 l=10
XR3_9 string3_8 emitter2 VSS sky130_fd_pr__res_high_po w=2 l=10

.ends eggref_core
