* the first lsrx_slc_1 (commit 7235db9): the review's converter with pass devices MN3, MP3 and the feedback pair MP1, MN1
.SUBCKT lsrx_slc_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN3 na VDD A VSS sg13_lv_nmos w=0.96u l=0.13u
MP3 nb VSS A VDD sg13_lv_pmos w=1u l=0.13u
MP2 xb na VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 xb nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1_s1 na xb mp1_1 VDD sg13_lv_pmos w=0.3u l=0.13u
MP1_s2 mp1_1 xb mp1_2 VDD sg13_lv_pmos w=0.3u l=0.13u
MP1_s3 mp1_2 xb mp1_3 VDD sg13_lv_pmos w=0.3u l=0.13u
MP1_s4 mp1_3 xb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN1_s1 nb xb mn1_1 VSS sg13_lv_nmos w=0.3u l=0.13u
MN1_s2 mn1_1 xb mn1_2 VSS sg13_lv_nmos w=0.3u l=0.13u
MN1_s3 mn1_2 xb mn1_3 VSS sg13_lv_nmos w=0.3u l=0.13u
MN1_s4 mn1_3 xb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MNX X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPX X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
