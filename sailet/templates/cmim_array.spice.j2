* ------------------------------------------------------------------
* {{ cell }}.spice          common-centroid cap_cmim array, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} {{ size.ports() | join(" ") }}

* capacitors A and B, {{ size.units("A") }} and {{ size.units("B") }} units of {{ size.side }} by {{ size.side }} um, top plate first
XCA a_top a_bot cap_cmim w={{ size.side }}u l={{ size.side }}u m={{ size.units("A") }}
XCB b_top b_bot cap_cmim w={{ size.side }}u l={{ size.side }}u m={{ size.units("B") }}

* dummy ring, both plates tied to sub
XCD sub sub cap_cmim w={{ size.side }}u l={{ size.side }}u m={{ size.units("D") }}

.ends {{ cell }}
