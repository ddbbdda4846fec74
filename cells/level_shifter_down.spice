.subckt level_shifter_down vdda vddl vss flag flagb pf

* LATCH ON VDDL
* The pull-downs take the restored flag at vdda levels, so they overpower the latch at every corner.
* No device uses vdda. With vddl absent every node here sits at VSS, so pf is low.
xmn_set qb flag vss vss sg13_hv_nmos w=0.5u l=0.5u   $ over 180 uA/um at VGS 3.0 (nmos slow)
xmn_clear q flagb vss vss sg13_hv_nmos w=0.5u l=0.5u   $ same point as xmn_set
xmp_qb qb q vddl vddl sg13_hv_pmos w=0.3u l=0.5u   $ a few uA/um at VSG 1.08 (pmos slow): flips in a few ns, far weaker than the pull-downs
xmp_q q qb vddl vddl sg13_hv_pmos w=0.3u l=0.5u   $ same point as xmp_qb

* OUTPUT BUFFER
xmo_n pf qb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ lv inverter, outside the hv tables, drives the sequencer's input and 150 um of wire
xmo_p pf qb vddl vddl sg13_lv_pmos w=1u l=0.13u

.ends
