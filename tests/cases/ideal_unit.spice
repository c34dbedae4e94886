* ------------------------------------------------------------------
* ideal_unit.spice          known waveforms in place of scpa_unit
* ------------------------------------------------------------------
* Test input for the unit benches' measures. Every node the benches
* probe is an ideal source. The gate edges come from .params and the
* bottom-plate points replace @BOTTOM_PWL@, both set by the test, so
* the measured figures follow in closed form.
.subckt scpa_unit lo d out vdd_pa vdd_drv vss

* output-stage gate: falls gate_fall_at after each period start
Vgate drv2 vss PULSE({vdd} 0 {gate_fall_at} {gate_tfall} {gate_trise} {gate_low} {period})

* bottom plate: either a steady pulse train or the data-gated PWL
Vbottom bottom vss PWL(@BOTTOM_PWL@)
Rout out vss 1k
.ends scpa_unit
