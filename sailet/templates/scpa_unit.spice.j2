* ------------------------------------------------------------------
* {{ cell }}.spice          SCPA unit cell, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} lo d out vdd_pa vdd_drv vss

* NAND2 of lo and d
XMN_nand_lo nand lo  mid vss sg13_lv_nmos w={{ size.nand_wn }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMN_nand_d  mid  d   vss vss sg13_lv_nmos w={{ size.nand_wn }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMP_nand_lo nand lo  vdd_drv vdd_drv sg13_lv_pmos w={{ size.nand_wp }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1
XMP_nand_d  nand d   vdd_drv vdd_drv sg13_lv_pmos w={{ size.nand_wp }}u l={{ size.length }}u ng={{ size.nand_fingers }} m=1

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
