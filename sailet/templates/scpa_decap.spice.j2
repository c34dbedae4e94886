* ------------------------------------------------------------------
* {{ cell }}.spice    lv NMOS rail decoupling, by sailet
* ------------------------------------------------------------------
* {{ size.fingers }} fingers of {{ size.finger_w }} by {{ size.finger_l }} um, about {{ "%.0f" | format(size.cap_pf) }} pF at 1.2 V
.subckt {{ cell }} rail vss
XMN_decap vss rail vss vss sg13_lv_nmos w={{ size.finger_w }}u l={{ size.finger_l }}u ng=1 m={{ size.fingers }}
.ends {{ cell }}
