* ------------------------------------------------------------------
* {{ cell }}.spice          closed ptap ring, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} sub
.ends {{ cell }}
