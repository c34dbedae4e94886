* ------------------------------------------------------------------
* {{ cell }}.spice          closed nBuLay ring with its ntap, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} iso
.ends {{ cell }}
