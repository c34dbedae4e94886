* ------------------------------------------------------------------
* {{ cell }}.spice          lv {{ size.kind | upper }} differential pair, written by sailet
* ------------------------------------------------------------------
.subckt {{ cell }} {{ size.ports() | join(" ") }}

* the two sides, units of {{ size.finger_width }} um by {{ size.length }} um fingers
{% for name, drain, gate, source, fingers in size.devices() %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ size.rail }} sg13_lv_{{ size.kind }} w={{ "%.3f" % (size.finger_width * fingers) }}u l={{ size.length }}u ng={{ fingers }} m=1
{% endfor %}

* dummies at both ends, tied to {{ size.rail }}
XMDUM {{ size.rail }} {{ size.rail }} {{ size.rail }} {{ size.rail }} sg13_lv_{{ size.kind }} w={{ "%.3f" % (size.finger_width * size.dummy_fingers()) }}u l={{ size.length }}u ng={{ size.dummy_fingers() }} m=1

.ends {{ cell }}
