* ------------------------------------------------------------------
* {{ cell }}.spice          SCPA unit cell, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} lo d out vdd_pa vdd_drv vss

* inverted LO for the latch and the delay line
XMN_lob lob lo vss vss sg13_lv_nmos w={{ size.lob_wn }}u l={{ size.length }}u ng=1 m=1
XMP_lob lob lo vdd_drv vdd_drv sg13_lv_pmos w={{ size.lob_wp }}u l={{ size.length }}u ng=1 m=1

* data latch, transparent while lo is low: q = nand(nand(d, lob), nand(q, lo))
XMN_a_d   ma d   vss vss sg13_lv_nmos w={{ size.latch_wn }}u l={{ size.length }}u ng=1 m=1
XMN_a_lob a  lob ma  vss sg13_lv_nmos w={{ size.latch_wn }}u l={{ size.length }}u ng=1 m=1
XMP_a_d   a  d   vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_wp }}u l={{ size.length }}u ng=1 m=1
XMP_a_lob a  lob vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_wp }}u l={{ size.length }}u ng=1 m=1
XMN_b_q   mb q   vss vss sg13_lv_nmos w={{ size.latch_wn }}u l={{ size.length }}u ng=1 m=1
XMN_b_lo  b  lo  mb  vss sg13_lv_nmos w={{ size.latch_wn }}u l={{ size.length }}u ng=1 m=1
XMP_b_q   b  q   vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_wp }}u l={{ size.length }}u ng=1 m=1
XMP_b_lo  b  lo  vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_wp }}u l={{ size.length }}u ng=1 m=1
XMN_q_a   mq a   vss vss sg13_lv_nmos w={{ size.latch_q_wn }}u l={{ size.length }}u ng=1 m=1
XMN_q_b   q  b   mq  vss sg13_lv_nmos w={{ size.latch_q_wn }}u l={{ size.length }}u ng=1 m=1
XMP_q_a   q  a   vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_q_wp }}u l={{ size.length }}u ng=1 m=1
XMP_q_b   q  b   vdd_drv vdd_drv sg13_lv_pmos w={{ size.latch_q_wp }}u l={{ size.length }}u ng=1 m=1

* delayed LO for the NAND2, so that the latch output settles before it
XMN_lod2 lod lob vss vss sg13_lv_nmos w={{ size.lod2_wn }}u l={{ size.length }}u ng=1 m=1
XMP_lod2 lod lob vdd_drv vdd_drv sg13_lv_pmos w={{ size.lod2_wp }}u l={{ size.length }}u ng=1 m=1

* NAND2 of the delayed LO and the latched bit
XMN_nand_lo nand lod mid vss sg13_lv_nmos w={{ size.nand_wn }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMN_nand_q  mid  q   vss vss sg13_lv_nmos w={{ size.nand_wn }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMP_nand_lo nand lod vdd_drv vdd_drv sg13_lv_pmos w={{ size.nand_wp }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMP_nand_q  nand q   vdd_drv vdd_drv sg13_lv_pmos w={{ size.nand_wp }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1

* tapered drivers
XMN_drv1 drv1 nand vss vss sg13_lv_nmos w={{ size.drv1_wn }}u l={{ size.length }}u ng={{ size.drv1_nfn }} m=1
XMP_drv1 drv1 nand vdd_drv vdd_drv sg13_lv_pmos w={{ size.drv1_wp }}u l={{ size.length }}u ng={{ size.drv1_nfp }} m=1
XMN_drv2 drv2 drv1 vss vss sg13_lv_nmos w={{ size.drv2_wn }}u l={{ size.length }}u ng={{ size.drv2_nfn }} m=1
XMP_drv2 drv2 drv1 vdd_drv vdd_drv sg13_lv_pmos w={{ size.drv2_wp }}u l={{ size.length }}u ng={{ size.drv2_nfp }} m=1

* output inverter on vdd_pa
XMN_out bottom drv2 vss vss sg13_lv_nmos w={{ size.out_wn }}u l={{ size.length }}u ng={{ size.out_nfn }} m=1
XMP_out bottom drv2 vdd_pa vdd_pa sg13_lv_pmos w={{ size.out_wp }}u l={{ size.length }}u ng={{ size.out_nfp }} m=1

* unit capacitor, top plate first
XC_unit out bottom cap_cmim w={{ size.cap_side }}u l={{ size.cap_side }}u m=1

.ends {{ cell }}
