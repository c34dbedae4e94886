* ------------------------------------------------------------------
* {{ cell }}.spice    lv NMOS rail decoupling under cap_cmim, by sailet
* ------------------------------------------------------------------
* {{ size.fingers }} fingers of {{ size.finger_w }} by {{ size.finger_l }} um, about {{ "%.0f" | format(size.cap_pf) }} pF at 1.2 V, {{ "%.1f" | format(size.mim_ff / 1000) }} pF of cap_cmim above,
* and a branch of {{ size.damper_fingers }} fingers of {{ size.finger_w }} by {{ size.damper_finger_l }} um, about {{ "%.0f" | format(size.damper_pf) }} pF, behind {{ "%.2f" | format(size.damper_ohm) }} ohm of rsil
* and about {{ "%.2f" | format(size.channel_ohm) }} ohm of their own channel, which the model leaves out
.subckt {{ cell }} rail vss
XMN_decap vss rail vss vss sg13_lv_nmos w={{ size.finger_w }}u l={{ size.finger_l }}u ng=1 m={{ size.fingers }}

* damping branch, its rsil drawn in {{ size.resistor_parts }} equal parts
XR_damp rail damp vss rsil w={{ size.part_w }}u l={{ size.resistor_l }}u m={{ size.resistor_parts }}
XMN_damp vss damp vss vss sg13_lv_nmos w={{ size.finger_w }}u l={{ size.damper_finger_l }}u ng=1 m={{ size.damper_fingers }}

* cap_cmim over the array, top plate first
{% for (w, l), count in size.mim_groups() %}
XC_{{ loop.index }} rail vss cap_cmim w={{ w }}u l={{ l }}u m={{ count }}
{% endfor %}
.ends {{ cell }}
