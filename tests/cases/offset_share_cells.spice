.subckt bias vdda vss ibias sleep sleepb vbn
xmd vbn vbn vss vss sg13_hv_nmos w=20u l=3u
xmsw ibias sleepb vbn vss sg13_hv_nmos w=2u l=1u
cw_vbn vbn vss 2f
.ends

.subckt follower vdda vss hold out vbn
xmf vdda hold out out sg13_hv_nmos w=40u l=3u ng=2
xiso out vdda vss isolbox w=26u l=14u
xms1 out vbn vss vss sg13_hv_nmos w=20u l=3u
xms2 out vbn vss vss sg13_hv_nmos w=20u l=3u   $ second sink unit
.ends

.subckt level_shifter vdda vddl vss in out outb
xmi_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_q q qb vdda vdda sg13_hv_pmos w=0.3u l=4u
.ends
