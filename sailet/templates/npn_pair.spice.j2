* ------------------------------------------------------------------
* {{ cell }}.spice          matched npn13G2 pair, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} {{ size.ports() | join(" ") }}

* two npn13G2 of Nx = {{ size.nx }}, the second mirrored; iso is the buried ring
XQ1 c1 b1 e1 sub npn13G2 Nx={{ size.nx }} le=0.9u we=0.07u
XQ2 c2 b2 e2 sub npn13G2 Nx={{ size.nx }} le=0.9u we=0.07u

.ends {{ cell }}
