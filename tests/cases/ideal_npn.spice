* ------------------------------------------------------------------
* ideal_npn.spice           known junctions in place of the HBT pairs
* ------------------------------------------------------------------
* Test input for the npn_match bench. The bench holds VCB at zero, so each
* device is an ideal diode from collector to emitter. The second device of
* each pair has its saturation current scaled so that it needs os_large or
* os_small more voltage than the first at the same current, set by .params
* in the test.
.subckt npn_pair_large c1 b1 e1 c2 b2 e2 sub iso
D1 c1 e1 djunction
D2 c2 e2 dslower
.model djunction D(IS=1e-16)
.model dslower D(IS={1e-16 * exp(-os_large / 0.0258653)})
.ends npn_pair_large

.subckt npn_pair_small c1 b1 e1 c2 b2 e2 sub iso
D1 c1 e1 djunction
D2 c2 e2 dslower
.model djunction D(IS=2.5e-17)
.model dslower D(IS={2.5e-17 * exp(-os_small / 0.0258653)})
.ends npn_pair_small
