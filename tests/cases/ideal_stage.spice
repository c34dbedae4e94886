* ------------------------------------------------------------------
* ideal_stage.spice         ideal switch stage in place of scpa_unit
* ------------------------------------------------------------------
* Test input for the beta_study bench. While d is high the bottom plate
* is switched between vdd_pa and vss by ideal switches at the LO, through
* r_known, and c_known hangs on the bottom plate; while d is low the
* bottom plate sits on vss through r_known. r_known and c_known are set by
* .params in the test, so R_on0, C_p0 and the static resistance are known.
.subckt scpa_unit lo d out vdd_pa vdd_drv vss
Bhigh high vss V = v(d, vss) * v(lo, vss) / (vdd * vdd)
Blow low vss V = 1 - v(high, vss)
Sup vdd_pa mid high vss switch
Sdown mid vss low vss switch
Rknown mid bottom {r_known}
Cknown bottom vss {c_known}
Cunit bottom out 190f
.model switch sw vt=0.5 vh=0 ron=0.01 roff=1e9
.ends scpa_unit
