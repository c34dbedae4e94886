* ------------------------------------------------------------------
* {{ cell }}.spice          rppd string with taps, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} {{ size.ports() | join(" ") }}

* segments of {{ size.width }} by {{ size.length }} um, in series
{% for name, first, second in size.devices() %}
X{{ name }} {{ first }} {{ second }} sub rppd w={{ size.width }}u l={{ size.length }}u b=0 m=1
{% endfor %}

* dummy segment at each end, tied to sub
XRD1 sub sub sub rppd w={{ size.width }}u l={{ size.length }}u b=0 m=1
XRD2 sub sub sub rppd w={{ size.width }}u l={{ size.length }}u b=0 m=1

.ends {{ cell }}
