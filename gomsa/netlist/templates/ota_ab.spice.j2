* ota_ab: two-stage class A/AB OTA with hybrid-cascode compensation and two switched-capacitor CMFBs
{% macro fet(name, d, g, s, b) -%}
{% set device = devices[name] -%}
X{{ name | upper }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device.kind }} w={{ device.w }} l={{ device.l }} nf={{ device.fingers }} ad={{ device.ad }} as={{ device.ad }} pd={{ device.pd }} ps={{ device.pd }}
{%- endmacro %}
{% macro gate(name, a, b, phase, sizes) -%}
XSW_{{ name }}_N {{ a }} {{ phase }} {{ b }} VSS sky130_fd_pr__nfet_g5v0d10v5 w={{ sizes.switch_w_n }} l={{ sizes.switch_l }} nf={{ sizes.switch_nf_n }} ad={{ sizes.switch_ad_n }} as={{ sizes.switch_ad_n }} pd={{ sizes.switch_pd_n }} ps={{ sizes.switch_pd_n }}
XSW_{{ name }}_P {{ a }} {{ phase }}B {{ b }} VDDA sky130_fd_pr__pfet_g5v0d10v5 w={{ sizes.switch_w_p }} l={{ sizes.switch_l }} nf={{ sizes.switch_nf_p }} ad={{ sizes.switch_ad_p }} as={{ sizes.switch_ad_p }} pd={{ sizes.switch_pd_p }} ps={{ sizes.switch_pd_p }}
{%- endmacro %}
{% macro mim(name, top, bottom, side) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{%- endmacro %}

.subckt ota_ab VDDA VSS IBIAS VCM INP INN OUTP OUTN PHI1 PHI1B PHI2 PHI2B

* FIRST STAGE
{{ fet("in_a", "FA", "INP", "TAIL", "VSS") }}
{{ fet("in_b", "FB", "INN", "TAIL", "VSS") }}
{{ fet("tail", "TAIL", "IBIAS", "VSS", "VSS") }}
{{ fet("src_a", "FA", "VBP", "VDDA", "VDDA") }}
{{ fet("src_b", "FB", "VBP", "VDDA", "VDDA") }}
{{ fet("pcas_a", "XA", "VGP", "FA", "VDDA") }}
{{ fet("pcas_b", "XB", "VGP", "FB", "VDDA") }}
{{ fet("ncas_a", "XA", "VGN", "SA", "VSS") }}
{{ fet("ncas_b", "XB", "VGN", "SB", "VSS") }}
{{ fet("sink_a", "SA", "CMC1", "VSS", "VSS") }}
{{ fet("sink_b", "SB", "CMC1", "VSS", "VSS") }}

* CLASS AB SECOND STAGE
{{ fet("on_a", "OUTP", "XA", "VSS", "VSS") }}
{{ fet("on_b", "OUTN", "XB", "VSS", "VSS") }}
{{ fet("oa_a", "DA", "XB", "VSS", "VSS") }}
{{ fet("oa_b", "DB", "XA", "VSS", "VSS") }}
{{ fet("od_a", "DA", "DA", "VDDA", "VDDA") }}
{{ fet("od_b", "DB", "DB", "VDDA", "VDDA") }}
{{ fet("op_a", "OUTP", "DA", "VDDA", "VDDA") }}
{{ fet("op_b", "OUTN", "DB", "VDDA", "VDDA") }}
{{ fet("oc_a", "OUTP", "CMC2", "VSS", "VSS") }}
{{ fet("oc_b", "OUTN", "CMC2", "VSS", "VSS") }}

* HYBRID-CASCODE COMPENSATION
{{ mim("CCN_A", "OUTP", "SA", compensation.cn_side) }}
{{ mim("CCP_A", "OUTP", "FA", compensation.cp_side) }}
{{ mim("CCN_B", "OUTN", "SB", compensation.cn_side) }}
{{ mim("CCP_B", "OUTN", "FB", compensation.cp_side) }}

* BIAS
{{ fet("b_ref", "IBIAS", "IBIAS", "VSS", "VSS") }}
{{ fet("b_pleg", "VBP", "IBIAS", "VSS", "VSS") }}
{{ fet("b_pdiode", "VBP", "VBP", "VDDA", "VDDA") }}
{{ fet("b_gpleg", "VGP", "IBIAS", "VSS", "VSS") }}
{{ fet("b_gpref", "VGP", "VGP", "VDDA", "VDDA") }}
{{ fet("b_gnleg", "VGN", "VBP", "VDDA", "VDDA") }}
{{ fet("b_gnref", "VGN", "VGN", "VSS", "VSS") }}
{{ fet("b_cmleg", "VBCM1", "VBP", "VDDA", "VDDA") }}
{{ fet("b_cmref", "VBCM1", "VBCM1", "VSS", "VSS") }}

* REPLICA OF THE CLASS AB HALF: VXR for the first stage, VBCM2 for the output
{{ fet("r_leg", "VXR", "VBP", "VDDA", "VDDA") }}
{{ fet("r_xd", "VXR", "VXR", "VSS", "VSS") }}
{{ fet("r_oa", "RD", "VXR", "VSS", "VSS") }}
{{ fet("r_od", "RD", "RD", "VDDA", "VDDA") }}
{{ fet("r_op", "VBCM2", "RD", "VDDA", "VDDA") }}
{{ fet("r_on", "VBCM2", "VXR", "VSS", "VSS") }}
{{ fet("r_oc", "VBCM2", "VBCM2", "VSS", "VSS") }}

* FIRST-STAGE CMFB: Cc senses XA and XB, Cr is refreshed to VXR and VBCM1 in phi1
{{ mim("CC1P", "XA", "CMC1", cmfb.cc_side) }}
{{ mim("CC1N", "XB", "CMC1", cmfb.cc_side) }}
{{ mim("CR1P", "R1P1", "R1P2", cmfb.cr_side) }}
{{ mim("CR1N", "R1N1", "R1N2", cmfb.cr_side) }}
{{ gate("R1P1", "R1P1", "VXR", "PHI1", cmfb) }}
{{ gate("R1P2", "R1P2", "VBCM1", "PHI1", cmfb) }}
{{ gate("R1N1", "R1N1", "VXR", "PHI1", cmfb) }}
{{ gate("R1N2", "R1N2", "VBCM1", "PHI1", cmfb) }}
{{ gate("X1P", "R1P1", "XA", "PHI2", cmfb) }}
{{ gate("C1P", "R1P2", "CMC1", "PHI2", cmfb) }}
{{ gate("X1N", "R1N1", "XB", "PHI2", cmfb) }}
{{ gate("C1N", "R1N2", "CMC1", "PHI2", cmfb) }}

* OUTPUT CMFB: Cc senses OUTP and OUTN, Cr is refreshed to VCM and VBCM2 in phi1
{{ mim("CC2P", "OUTP", "CMC2", cmfb_out.cc_side) }}
{{ mim("CC2N", "OUTN", "CMC2", cmfb_out.cc_side) }}
{{ mim("CR2P", "R2P1", "R2P2", cmfb_out.cr_side) }}
{{ mim("CR2N", "R2N1", "R2N2", cmfb_out.cr_side) }}
{{ gate("R2P1", "R2P1", "VCM", "PHI1", cmfb_out) }}
{{ gate("R2P2", "R2P2", "VBCM2", "PHI1", cmfb_out) }}
{{ gate("R2N1", "R2N1", "VCM", "PHI1", cmfb_out) }}
{{ gate("R2N2", "R2N2", "VBCM2", "PHI1", cmfb_out) }}
{{ gate("O2P", "R2P1", "OUTP", "PHI2", cmfb_out) }}
{{ gate("C2P", "R2P2", "CMC2", "PHI2", cmfb_out) }}
{{ gate("O2N", "R2N1", "OUTN", "PHI2", cmfb_out) }}
{{ gate("C2N", "R2N2", "CMC2", "PHI2", cmfb_out) }}
.ends ota_ab
