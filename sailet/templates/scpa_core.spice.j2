* ------------------------------------------------------------------
* {{ cell }}.spice    31-unit SCPA core, by sailet
* ------------------------------------------------------------------
{% set bits = range(31) %}
.subckt {{ cell }} lo_p lo_n sign {% for bit in bits %}d{{ bit }} {% endfor %}out vdd_pa vdd_drv vss

* registers and clock selection beside the tree root
X{{ size.registers.name }} lo_p lo_n sign {% for bit in bits %}d{{ bit }} {% endfor %}lo_tap lo_root {% for bit in bits %}q{{ bit }} {% endfor %}vdd_drv vss {{ size.registers.name }}
X{{ size.tree.name }} lo_root lo_tap {% for net in size.tree.drivers()[1] %}{{ net }} {% endfor %}vdd_drv vss {{ size.tree.name }}

* units in switching order, unit n on bit n-1
{% for number, slot, net in size.placements() %}
Xunit{{ "%02d" | format(number) }} {{ net }} q{{ number - 1 }} out vdd_pa vdd_drv vss {{ size.unit.name }}
{% endfor %}

* rail decoupling, one cell on each rail
X{{ size.decap.name }}_pa vdd_pa vss {{ size.decap.name }}
X{{ size.decap.name }}_drv vdd_drv vss {{ size.decap.name }}
.ends {{ cell }}
