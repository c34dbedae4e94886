* ------------------------------------------------------------------
* {{ cell }}.spice    lv NMOS rail decoupling, by sailet
* ------------------------------------------------------------------
* {{ size.fingers }} fingers of {{ size.finger_w }} by {{ size.finger_l }} um, about {{ "%.0f" | format(size.cap_pf) }} pF at 1.2 V,
* and a branch of {{ size.damper_fingers }} fingers of {{ size.finger_w }} by {{ size.damper_finger_l }} um, about {{ "%.0f" | format(size.damper_pf) }} pF, behind {{ "%.1f" | format(size.damper_ohm) }} ohm of rsil
.subckt {{ cell }} rail vss
XMN_decap vss rail vss vss sg13_lv_nmos w={{ size.finger_w }}u l={{ size.finger_l }}u ng=1 m={{ size.fingers }}

* damping branch
XR_damp rail damp vss rsil w={{ size.resistor_w }}u l={{ size.resistor_l }}u m=1
XMN_damp vss damp vss vss sg13_lv_nmos w={{ size.finger_w }}u l={{ size.damper_finger_l }}u ng=1 m={{ size.damper_fingers }}
.ends {{ cell }}
