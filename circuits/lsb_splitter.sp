.subckt lsb_splitter VDDD IN VBS B5 B4 B3 B2 B1 B0 DUMP

* one instance a unit, because the kit draws width and length mismatch once per instance

* b5, 32 units
xub5_0 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u ; W/L 6 keeps vdss near 0.13 V at ss_cold, under the 0.23 V that POS15 leaves over COM, and 43 um2 holds the unit matching
xub5_1 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_2 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_3 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_4 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_5 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_6 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_7 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_8 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_9 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_10 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_11 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_12 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_13 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_14 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_15 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_16 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_17 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_18 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_19 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_20 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_21 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_22 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_23 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_24 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_25 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_26 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_27 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_28 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_29 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_30 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub5_31 B5 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* b4, 16 units
xub4_0 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_1 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_2 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_3 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_4 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_5 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_6 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_7 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_8 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_9 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_10 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_11 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_12 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_13 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_14 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub4_15 B4 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* b3, 8 units
xub3_0 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_1 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_2 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_3 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_4 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_5 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_6 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub3_7 B3 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* b2, 4 units
xub2_0 B2 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub2_1 B2 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub2_2 B2 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub2_3 B2 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* b1, 2 units
xub1_0 B1 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u
xub1_1 B1 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* b0, 1 unit
xub0_0 B0 VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

* dump, 1 unit
xudump_0 DUMP VBS IN VDDD sg13_lv_pmos w=16u l=2.7u

.ends lsb_splitter
