.subckt peak_flag vdda vss x vbn sleep rst flag flagb

* CHARGE SENSE
* chg rises while the copy of the rectifier current exceeds the sink, and the sink alone pulls it
* back below the comparator's reference, so the clamp sets how far it has to fall.
xmp_copy chg x vdda vdda sg13_hv_pmos w=0.4u l=1.6u   $ at L=2 it took 0.40, 0.45 and 0.37 of the charging current (typical, slow, fast) and missed 50 mV at fast on the extract; L=1.6 takes about a quarter more and less gate on x
xmn_sink chg vbn vss vss sg13_hv_nmos w=0.6u l=24u   $ W/L 1/267 of a 4 uA bias unit (20/3), 15 nA by W/L, 11.5 to 14.5 nA simulated
xmp_clamp vss vss chg vdda sg13_hv_pmos w=0.3u l=0.5u   $ n-well on vdda: the body effect puts its knee at 1.06 to 1.22 V (0.2 nA) and 1.20 to 1.31 V (15 nA) with a 0.15 um2 gate
xmn_rst chg rst vss vss sg13_hv_nmos w=0.3u l=0.5u   $ 180 uA/um at VGS 2.0 (nmos slow): chg at 13 mV against the copy's 2.5 uA when reset takes the whole 8 uA tail
xmn_sleep chg sleep vss vss sg13_hv_nmos w=0.3u l=0.5u   $ same point as xmn_rst

* REFERENCE
* The replica is the clamp's device 133 times wider at half the current, so vref sits where the
* clamp carries about 0.05 nA and tracks it over the corners. With the sink open, the clamp alone
* then takes chg down to vref in 0.4 us or more.
xmn_bias pbias vbn vss vss sg13_hv_nmos w=0.6u l=24u   $ same device as the sink
xmp_bias pbias pbias vdda vdda sg13_hv_pmos w=0.3u l=2u   $ 45 nA/um at L=2 (pmos typical), Vsg 0.65 V
xmp_ref vref pbias vdda vdda sg13_hv_pmos w=0.3u l=4u   $ half the current of xmp_bias
xmp_replica vss vss vref vdda sg13_hv_pmos w=40u l=0.5u   $ 133 times the clamp's W at its L

* COMPARATOR
xmn_tail tail vbn vss vss sg13_hv_nmos w=0.6u l=1.6u   $ three times the W/L of 0.6/5 (63 to 71 nA), to swing the extracted 7 fF on sense within the flag bench's latency
xmn_chg sense chg tail vss sg13_hv_nmos w=0.5u l=0.5u   $ gm/ID 28 with the whole tail (nmos typical), 0.25 fF of gate on chg
xmn_ref mirror vref tail vss sg13_hv_nmos w=0.5u l=0.5u   $ same point as xmn_chg
xmp_mirror mirror mirror vdda vdda sg13_hv_pmos w=0.3u l=2u   $ 220 nA/um at L=2 (pmos typical), Vsg 0.8 V
xmp_sense sense mirror vdda vdda sg13_hv_pmos w=0.6u l=2u   $ 1:2, so sense rises on twice the tail when chg falls, and the trip is 25 mV above vref
xmp_asleep sense sleepb vdda vdda sg13_hv_pmos w=0.3u l=0.5u   $ holds sense high while the comparator is unbiased

* SLEEP COMPLEMENT
xmn_sleepb sleepb sleep vss vss sg13_hv_nmos w=0.3u l=0.5u
xmp_sleepb sleepb sleep vdda vdda sg13_hv_pmos w=0.3u l=0.5u

* SCHMITT TRIGGER
* sense swings from about 0.5 V to vdda. The trip points are 1.53 to 1.64 V rising and 1.18 to
* 1.38 V falling (DC sweeps at the three corners), both clear of the low level.
xmp_upper upper sense vdda vdda sg13_hv_pmos w=0.3u l=0.5u
xmp_output flag sense upper vdda sg13_hv_pmos w=0.3u l=0.5u
xmp_feedback upper flag vss vdda sg13_hv_pmos w=0.3u l=2u   $ long, so the falling trip stays above 1.1 V
xmn_lower lower sense vss vss sg13_hv_nmos w=0.3u l=0.5u
xmn_output flag sense lower vss sg13_hv_nmos w=0.3u l=0.5u
xmn_feedback lower flag vdda vss sg13_hv_nmos w=0.3u l=2u   $ long, so the rising trip stays low and the critical edge is short

* COMPLEMENT
xmn_flagb flagb flag vss vss sg13_hv_nmos w=0.3u l=0.5u
xmp_flagb flagb flag vdda vdda sg13_hv_pmos w=0.6u l=0.5u

.ends
