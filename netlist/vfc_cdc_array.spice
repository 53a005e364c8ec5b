* vfc_cdc_array
* Typed out by netlist/vfc_cdc_array.py: edit the script and run make netlist.

.subckt vfc_cdc_array vc vss b0 b1 b2 b3 b4 b5 b6

* fixed part Cf, 4 plates of about 1.71 pF
* the bottom plate sits on vss so that its substrate capacitance is shorted
XCF0 vc vss cap_cmim w=33.7u l=33.7u
XCF1 vc vss cap_cmim w=33.7u l=33.7u
XCF2 vc vss cap_cmim w=33.7u l=33.7u
XCF3 vc vss cap_cmim w=33.7u l=33.7u

* bit 0, 1 unit
XCU0_00 vc b0 cap_cmim w=5.4u l=5.4u

* bit 1, 2 units
XCU1_00 vc b1 cap_cmim w=5.4u l=5.4u
XCU1_01 vc b1 cap_cmim w=5.4u l=5.4u

* bit 2, 4 units
XCU2_00 vc b2 cap_cmim w=5.4u l=5.4u
XCU2_01 vc b2 cap_cmim w=5.4u l=5.4u
XCU2_02 vc b2 cap_cmim w=5.4u l=5.4u
XCU2_03 vc b2 cap_cmim w=5.4u l=5.4u

* bit 3, 8 units
XCU3_00 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_01 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_02 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_03 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_04 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_05 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_06 vc b3 cap_cmim w=5.4u l=5.4u
XCU3_07 vc b3 cap_cmim w=5.4u l=5.4u

* bit 4, 16 units
XCU4_00 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_01 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_02 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_03 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_04 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_05 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_06 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_07 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_08 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_09 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_10 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_11 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_12 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_13 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_14 vc b4 cap_cmim w=5.4u l=5.4u
XCU4_15 vc b4 cap_cmim w=5.4u l=5.4u

* bit 5, 32 units
XCU5_00 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_01 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_02 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_03 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_04 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_05 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_06 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_07 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_08 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_09 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_10 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_11 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_12 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_13 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_14 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_15 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_16 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_17 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_18 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_19 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_20 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_21 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_22 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_23 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_24 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_25 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_26 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_27 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_28 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_29 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_30 vc b5 cap_cmim w=5.4u l=5.4u
XCU5_31 vc b5 cap_cmim w=5.4u l=5.4u

* bit 6, 64 units
XCU6_00 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_01 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_02 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_03 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_04 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_05 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_06 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_07 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_08 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_09 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_10 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_11 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_12 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_13 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_14 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_15 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_16 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_17 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_18 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_19 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_20 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_21 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_22 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_23 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_24 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_25 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_26 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_27 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_28 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_29 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_30 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_31 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_32 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_33 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_34 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_35 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_36 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_37 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_38 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_39 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_40 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_41 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_42 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_43 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_44 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_45 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_46 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_47 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_48 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_49 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_50 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_51 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_52 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_53 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_54 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_55 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_56 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_57 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_58 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_59 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_60 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_61 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_62 vc b6 cap_cmim w=5.4u l=5.4u
XCU6_63 vc b6 cap_cmim w=5.4u l=5.4u

.ends vfc_cdc_array
