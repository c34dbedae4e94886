* ------------------------------------------------------------------
* {{ cell }}.spice    boundary registers and clock selection, by sailet
* ------------------------------------------------------------------
{% set l = size.length %}
{% set vdd = "vdd_drv" %}
{% macro inv(name, a, y, wn, wp, supply="vdd") %}
XMN_{{ name }} {{ y }} {{ a }} vss vss sg13_lv_nmos w={{ wn }}u l={{ l }}u ng={{ fingers(wn, size.finger_max) }} m=1
XMP_{{ name }} {{ y }} {{ a }} {{ supply }} {{ supply }} sg13_lv_pmos w={{ wp }}u l={{ l }}u ng={{ fingers(wp, size.finger_max) }} m=1
{% endmacro %}
{% macro nand(name, a, b, y, wn, wp, supply="vdd") %}
XMN_{{ name }}_a {{ y }} {{ a }} {{ name }}_m vss sg13_lv_nmos w={{ wn }}u l={{ l }}u ng={{ fingers(wn, size.finger_max) }} m=1
XMN_{{ name }}_b {{ name }}_m {{ b }} vss vss sg13_lv_nmos w={{ wn }}u l={{ l }}u ng={{ fingers(wn, size.finger_max) }} m=1
XMP_{{ name }}_a {{ y }} {{ a }} {{ supply }} {{ supply }} sg13_lv_pmos w={{ wp }}u l={{ l }}u ng={{ fingers(wp, size.finger_max) }} m=1
XMP_{{ name }}_b {{ y }} {{ b }} {{ supply }} {{ supply }} sg13_lv_pmos w={{ wp }}u l={{ l }}u ng={{ fingers(wp, size.finger_max) }} m=1
{% endmacro %}
{% macro flop(name, out_wn, out_wp) %}
* true single-phase flip-flop on ck rising, inverting: qb = not d. Its output
* falls only while ck is high, so its output stage is sized for its load.
.subckt {{ cell }}_{{ name }} d qb ck vdd vss
XMP_d1 n1 d  vdd vdd sg13_lv_pmos w={{ size.flop_wp }}u l={{ l }}u ng={{ fingers(size.flop_wp, size.finger_max) }} m=1
XMP_d2 x  ck n1  vdd sg13_lv_pmos w={{ size.flop_wp }}u l={{ l }}u ng={{ fingers(size.flop_wp, size.finger_max) }} m=1
XMN_d  x  d  vss vss sg13_lv_nmos w={{ size.flop_wn }}u l={{ l }}u ng={{ fingers(size.flop_wn, size.finger_max) }} m=1
XMP_e  y  ck vdd vdd sg13_lv_pmos w={{ size.precharge_wp }}u l={{ l }}u ng={{ fingers(size.precharge_wp, size.finger_max) }} m=1
XMN_e1 y  x  n2  vss sg13_lv_nmos w={{ size.eval_wn }}u l={{ l }}u ng={{ fingers(size.eval_wn, size.finger_max) }} m=1
XMN_e2 n2 ck vss vss sg13_lv_nmos w={{ size.eval_wn }}u l={{ l }}u ng={{ fingers(size.eval_wn, size.finger_max) }} m=1
XMP_q  qb y  vdd vdd sg13_lv_pmos w={{ out_wp }}u l={{ l }}u ng={{ fingers(out_wp, size.finger_max) }} m=1
XMN_q1 qb ck n3  vss sg13_lv_nmos w={{ out_wn }}u l={{ l }}u ng={{ fingers(out_wn, size.finger_max) }} m=1
XMN_q2 n3 y  vss vss sg13_lv_nmos w={{ out_wn }}u l={{ l }}u ng={{ fingers(out_wn, size.finger_max) }} m=1
.ends {{ cell }}_{{ name }}
{% endmacro %}
{{ flop("flop", size.out_wn, size.out_wp) }}
{{ flop("req", size.req_wn, size.req_wp) }}

* static master-slave flip-flop on ck rising, inverting: qb = not d. It
* regenerates, so a sign change inside its set-up window settles in a
* fraction of a period, where a true single-phase flip-flop would hold a
* half level until its next edge and let the clock selection cut a pulse.
* Its pass gates take ck and its complement ckb from the ports, with no
* local inverter between them, so that master and slave overlap only by
* the skew of the two and the new sign reaches the request flops well
* inside the period at ss_hot.
.subckt {{ cell }}_static d qb ck ckb vdd vss
XMN_m_in m1 ckb d  vss sg13_lv_nmos w={{ size.static_wn }}u l={{ l }}u ng=1 m=1
XMP_m_in m1 ck d  vdd sg13_lv_pmos w={{ size.static_wp }}u l={{ l }}u ng=1 m=1
{{ inv("m_fwd", "m1", "m2", size.static_wn, size.static_wp) }}
{{ inv("m_keep", "m2", "m3", size.keep_wn, size.keep_wp) }}
XMN_m_fb m1 ck m3 vss sg13_lv_nmos w={{ size.keep_wn }}u l={{ l }}u ng=1 m=1
XMP_m_fb m1 ckb m3 vdd sg13_lv_pmos w={{ size.keep_wp }}u l={{ l }}u ng=1 m=1
XMN_s_in s1 ck m2 vss sg13_lv_nmos w={{ size.static_wn }}u l={{ l }}u ng=1 m=1
XMP_s_in s1 ckb m2 vdd sg13_lv_pmos w={{ size.static_wp }}u l={{ l }}u ng=1 m=1
{{ inv("s_fwd", "s1", "s2", size.static_wn, size.static_wp) }}
{{ inv("s_keep", "s2", "s3", size.keep_wn, size.keep_wp) }}
XMN_s_fb s1 ckb s3 vss sg13_lv_nmos w={{ size.keep_wn }}u l={{ l }}u ng=1 m=1
XMP_s_fb s1 ck s3 vdd sg13_lv_pmos w={{ size.keep_wp }}u l={{ l }}u ng=1 m=1
{{ inv("out", "s2", "qb", size.sign_wn, size.sign_wp) }}
.ends {{ cell }}_static

{% macro latch(name, in_wn, in_wp, out_wn, out_wp) %}
* latch open while on is high and off is low, static, inverting at x:
* q = d and x = not d
.subckt {{ cell }}_{{ name }} d x q on off vdd vss
XMP_in1 p1 d   vdd vdd sg13_lv_pmos w={{ in_wp }}u l={{ l }}u ng={{ fingers(in_wp, size.finger_max) }} m=1
XMP_in2 x  off p1  vdd sg13_lv_pmos w={{ in_wp }}u l={{ l }}u ng={{ fingers(in_wp, size.finger_max) }} m=1
XMN_in2 x  on  n1  vss sg13_lv_nmos w={{ in_wn }}u l={{ l }}u ng={{ fingers(in_wn, size.finger_max) }} m=1
XMN_in1 n1 d   vss vss sg13_lv_nmos w={{ in_wn }}u l={{ l }}u ng={{ fingers(in_wn, size.finger_max) }} m=1
{{ inv("out", "x", "q", out_wn, out_wp) }}
XMP_k1 p2 q   vdd vdd sg13_lv_pmos w={{ size.keep_wp }}u l={{ l }}u ng=1 m=1
XMP_k2 x  on  p2  vdd sg13_lv_pmos w={{ size.keep_wp }}u l={{ l }}u ng=1 m=1
XMN_k2 x  off n2  vss sg13_lv_nmos w={{ size.keep_wn }}u l={{ l }}u ng=1 m=1
XMN_k1 n2 q   vss vss sg13_lv_nmos w={{ size.keep_wn }}u l={{ l }}u ng=1 m=1
.ends {{ cell }}_{{ name }}
{% endmacro %}
{{ latch("latch", size.latch_wn, size.latch_wp, size.enable_wn, size.enable_wp) }}
{{ latch("sign_latch", size.sign_latch_wn, size.sign_latch_wp, size.keep_wn, size.keep_wp) }}

.subckt {{ cell }} lo_p lo_n sign {% for bit in range(size.bits) %}d{{ bit }} {% endfor %}tap root {% for bit in range(size.bits) %}q{{ bit }} {% endfor %}vdd_drv vss
* Clock inverters keep a fanout near 2 and Wp near 2.25 Wn, because at
* ss_hot a chain at fanout 3 shrinks the 2.4 GHz pulse until it vanishes.

* boundary bank clock, with a copy of its first inverter on lo_n so that
* the chain does not load lo_p alone
{% for wn, wp in size.boundary_chain %}
{{ inv("ckp" ~ loop.index, "lo_p" if loop.first else "ckp" ~ (loop.index - 1), "ckp" if loop.last else "ckp" ~ loop.index, wn, wp, vdd) }}
{% endfor %}
{{ inv("ckn1", "lo_n", "ckn1", size.boundary_chain[0][0], size.boundary_chain[0][1], vdd) }}

* boundary bank on lo_p rising: rb = not d
{% for bit in range(size.bits) %}
Xd{{ bit }} d{{ bit }} rb{{ bit }} ckp {{ vdd }} vss {{ cell }}_flop
{% endfor %}
* The sign register takes lo_p and lo_n themselves, so that the request
* flops see the new sign well inside the period, at ss_hot too.
Xsign sign sign_rq lo_p lo_n {{ vdd }} vss {{ cell }}_static

* clock selection
* Each side's request is a flop on its own clock, beside that side's
* enable latch, which is open only while the clock is low and so sees the
* request before it opens. The flop's output falls only while its clock
* is high; with the banks' output stage it left the latch's input at a
* third of VDD through the low phase at ss_hot, so its own is wider. A
* side asks to run only while the other side's enable is low, which it
* sees one period late, so the new clock starts at its falling edge 1.5
* periods after the old one stops.
Xsign_l sign_rq sign_l sign_lb lo_n lo_p {{ vdd }} vss {{ cell }}_sign_latch
{{ nand("want_a", "sign_rq", "enb_x", "want_a", size.nand_wn, size.nand_wp, vdd) }}
{{ nand("want_b", "sign_l", "ena_x", "want_b", size.nand_wn, size.nand_wp, vdd) }}
Xreq_a want_a req_a lo_p {{ vdd }} vss {{ cell }}_req
Xreq_b want_b req_b lo_n {{ vdd }} vss {{ cell }}_req
Xena req_a ena_x ena lo_n lo_p {{ vdd }} vss {{ cell }}_latch
Xenb req_b enb_x enb lo_p lo_n {{ vdd }} vss {{ cell }}_latch

* gated clocks
XMN_ga_lo ga   lo_p ga_m vss sg13_lv_nmos w={{ size.gate_wn }}u l={{ l }}u ng={{ fingers(size.gate_wn, size.finger_max) }} m=1
XMN_ga_en ga_m ena  vss  vss sg13_lv_nmos w={{ size.gate_wn }}u l={{ l }}u ng={{ fingers(size.gate_wn, size.finger_max) }} m=1
XMP_ga_lo ga lo_p {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.gate_wp }}u l={{ l }}u ng={{ fingers(size.gate_wp, size.finger_max) }} m=1
XMP_ga_en ga ena  {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.gate_wp }}u l={{ l }}u ng={{ fingers(size.gate_wp, size.finger_max) }} m=1
XMN_gb_lo gb   lo_n gb_m vss sg13_lv_nmos w={{ size.gate_wn }}u l={{ l }}u ng={{ fingers(size.gate_wn, size.finger_max) }} m=1
XMN_gb_en gb_m enb  vss  vss sg13_lv_nmos w={{ size.gate_wn }}u l={{ l }}u ng={{ fingers(size.gate_wn, size.finger_max) }} m=1
XMP_gb_lo gb lo_n {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.gate_wp }}u l={{ l }}u ng={{ fingers(size.gate_wp, size.finger_max) }} m=1
XMP_gb_en gb enb  {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.gate_wp }}u l={{ l }}u ng={{ fingers(size.gate_wp, size.finger_max) }} m=1

* root: NAND of the gated clocks, its series stack split in two of
* opposite order so that both inputs see the same delay
XMN_root_a1 root ga root_m1 vss sg13_lv_nmos w={{ size.root_wn }}u l={{ l }}u ng={{ fingers(size.root_wn, size.finger_max) }} m=1
XMN_root_b1 root_m1 gb vss vss sg13_lv_nmos w={{ size.root_wn }}u l={{ l }}u ng={{ fingers(size.root_wn, size.finger_max) }} m=1
XMN_root_b2 root gb root_m2 vss sg13_lv_nmos w={{ size.root_wn }}u l={{ l }}u ng={{ fingers(size.root_wn, size.finger_max) }} m=1
XMN_root_a2 root_m2 ga vss vss sg13_lv_nmos w={{ size.root_wn }}u l={{ l }}u ng={{ fingers(size.root_wn, size.finger_max) }} m=1
XMP_root_a root ga {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.root_wp }}u l={{ l }}u ng={{ fingers(size.root_wp, size.finger_max) }} m=1
XMP_root_b root gb {{ vdd }} {{ vdd }} sg13_lv_pmos w={{ size.root_wp }}u l={{ l }}u ng={{ fingers(size.root_wp, size.finger_max) }} m=1

* selected-clock bank, clocked from the tree's tap through four inverters,
* so that with the sign low it samples after the boundary bank changes and
* with the sign high, half a period later, before it changes again: q = d
{% for wn, wp in size.bank_chain %}
{{ inv("ck2" ~ loop.index, "tap" if loop.first else "ck2" ~ (loop.index - 1), "ck2" if loop.last else "ck2" ~ loop.index, wn, wp, vdd) }}
{% endfor %}
{% for bit in range(size.bits) %}
Xq{{ bit }} rb{{ bit }} q{{ bit }} ck2 {{ vdd }} vss {{ cell }}_flop
{% endfor %}
.ends {{ cell }}
