.subckt pll_top VDD VSS REF
+ U31 U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1
+ B4 B3 B2 B1 B0 BAND2 BAND1 BAND0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL1 SEL0
+ EN_BIAS BIAS_FAST EN_PUMP EN_DIV EN_OUT FB EARLY CLK_OUT

xbias VDD VSS EN_BIAS BIAS_FAST IB_CP IB_DAC IB_VI VBP VBPC VBN VBNC VREF pll_bias
xpfd VDD VSS REF FB UP UPB DN DNB pll_pfd
xcp VDD VSS UP UPB DN DNB EN_PUMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_CP VREF VPROP pll_cp
xbbpd VDD VSS REF FB EARLY pll_bbpd
xdac VDD VSS
+ U31 U30 U29 U28 U27 U26 U25 U24 U23 U22 U21 U20 U19 U18 U17 U16 U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1
+ B4 B3 B2 B1 B0 IB_DAC VBPC IIN pll_dac
xvi VDD VSS VPROP VREF IB_VI VBPC IIN pll_vi
xring VDD VSS BAND2 BAND1 BAND0 IIN VBP VBPC CK CKB pll_ring
xdiv2 VDD VSS CK CKB EN_DIV CK2 CK2B pll_div2
xdiv VDD VSS CK2 SEL1 SEL0 EN_DIV FB pll_div
xout VDD VSS CK CKB EN_OUT CLK_OUT pll_outbuf

* wires between blocks
cw_ib_cp IB_CP VSS 20f
cw_ib_dac IB_DAC VSS 20f
cw_ib_vi IB_VI VSS 20f
cw_vbp VBP VSS 30f
cw_vbpc VBPC VSS 30f
cw_vbn VBN VSS 5f
cw_vbnc VBNC VSS 5f
cw_vref VREF VSS 15f
cw_up UP VSS 3f
cw_upb UPB VSS 3f
cw_dn DN VSS 3f
cw_dnb DNB VSS 3f
cw_vprop VPROP VSS 5f
cw_iin IIN VSS 15f
cw_ck CK VSS 8f
cw_ckb CKB VSS 8f
cw_ck2 CK2 VSS 4f
cw_ck2b CK2B VSS 2f
cw_fb FB VSS 10f
cw_early EARLY VSS 10f
cw_ref REF VSS 10f
.ends pll_top
