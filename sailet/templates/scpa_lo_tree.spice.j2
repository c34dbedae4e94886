* ------------------------------------------------------------------
* {{ cell }}.spice    LO tree to every grid slot, by sailet
* ------------------------------------------------------------------
{% set inverters, outputs = size.drivers() %}
* each quad output drives a 2 by 2 quad of slots; tap clocks the registers
.subckt {{ cell }} root tap {% for net in outputs %}{{ net }} {% endfor %}vdd_drv vss
{% for source, net, wn, wp in inverters %}
XMN_{{ net }} {{ net }} {{ source }} vss vss sg13_lv_nmos w={{ wn }}u l={{ size.length }}u ng={{ fingers(wn) }} m=1
XMP_{{ net }} {{ net }} {{ source }} vdd_drv vdd_drv sg13_lv_pmos w={{ wp }}u l={{ size.length }}u ng={{ fingers(wp) }} m=1
{% endfor %}

* The free slot's lo input gets the load of a unit's, so that its quad
* switches with the others.
XMN_leaf leaf_load {{ size.quad_of(size.free) }} vss vss sg13_lv_nmos w={{ size.leaf_wn }}u l={{ size.length }}u ng={{ fingers(size.leaf_wn) }} m=1
XMP_leaf leaf_load {{ size.quad_of(size.free) }} vdd_drv vdd_drv sg13_lv_pmos w={{ size.leaf_wp }}u l={{ size.length }}u ng={{ fingers(size.leaf_wp) }} m=1
.ends {{ cell }}
