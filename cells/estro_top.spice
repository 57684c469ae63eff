* ------------------------------------------------------------------------------
* estro_top.spice  ESTRO analog core and decoders
* ------------------------------------------------------------------------------
* Included by the benches, never listed as a cell, so that drawn leaves stay
* visible. The release counter is RTL and sits outside, on DEC_L.

.subckt estro_top VDDA VCORE VSS LVL0 LVL1 LVL2 TRIM0 TRIM1 TRIM2 TRIM3 PD DEC_L

* ------------------------------------------------------------------------------
* VCORE decoders
* ------------------------------------------------------------------------------
xlvldec  VCORE VSS LVL0 LVL1 LVL2 SEL1 SEL2 SEL3 SEL4 estro_lvldec
xtrimdec VCORE VSS TRIM0 TRIM1 TRIM2 TRIM3 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 estro_trimdec

* ------------------------------------------------------------------------------
* Up shifters
* ------------------------------------------------------------------------------
xlsbyp1  VCORE VDDA VSS SEL1 SELH1 BYP_N1 estro_lsup
xlsbyp2  VCORE VDDA VSS SEL2 SELH2 BYP_N2 estro_lsup
xlsbyp3  VCORE VDDA VSS SEL3 SELH3 BYP_N3 estro_lsup
xlsbyp4  VCORE VDDA VSS SEL4 SELH4 BYP_N4 estro_lsup
xlsseg1  VCORE VDDA VSS T1  SEG1  SEGN1  estro_lsup
xlsseg2  VCORE VDDA VSS T2  SEG2  SEGN2  estro_lsup
xlsseg3  VCORE VDDA VSS T3  SEG3  SEGN3  estro_lsup
xlsseg4  VCORE VDDA VSS T4  SEG4  SEGN4  estro_lsup
xlsseg5  VCORE VDDA VSS T5  SEG5  SEGN5  estro_lsup
xlsseg6  VCORE VDDA VSS T6  SEG6  SEGN6  estro_lsup
xlsseg7  VCORE VDDA VSS T7  SEG7  SEGN7  estro_lsup
xlsseg8  VCORE VDDA VSS T8  SEG8  SEGN8  estro_lsup
xlsseg9  VCORE VDDA VSS T9  SEG9  SEGN9  estro_lsup
xlsseg10 VCORE VDDA VSS T10 SEG10 SEGN10 estro_lsup
xlsseg11 VCORE VDDA VSS T11 SEG11 SEGN11 estro_lsup
xlsseg12 VCORE VDDA VSS T12 SEG12 SEGN12 estro_lsup
xlsseg13 VCORE VDDA VSS T13 SEG13 SEGN13 estro_lsup
xlsseg14 VCORE VDDA VSS T14 SEG14 SEGN14 estro_lsup
xlsseg15 VCORE VDDA VSS T15 SEG15 SEGN15 estro_lsup
xlspd    VCORE VDDA VSS PD  PD_H  PD_HN  estro_lsup

* ------------------------------------------------------------------------------
* VDDA core
* ------------------------------------------------------------------------------
xbias VDDA VSS PD_H IBN COLD BIAS_OK VDRAIN estro_bias
xref  VDDA VSS VREF SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEG11 SEG12 SEG13 SEG14 SEG15 VDRAIN estro_ref
xdiv  VDDA VSS TAP BYP_N1 BYP_N2 BYP_N3 BYP_N4 PD_H COLD IBN estro_div
xcomp VDDA VSS TAP VREF IBN PD_H BIAS_OK DEC_H estro_comp

* ------------------------------------------------------------------------------
* Down shifter
* ------------------------------------------------------------------------------
xlsdn VCORE VDDA VSS DEC_H DEC_L estro_lsdn

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors stand for routing until the core is drawn and extracted.
cw_tap     TAP     VSS 6f
cw_vref    VREF    VSS 6f
cw_dech    DEC_H   VSS 4f
cw_decl    DEC_L   VSS 4f
cw_pdh     PD_H    VSS 12f
cw_ibn     IBN     VSS 4f
cw_vdrain  VDRAIN  VSS 4f
cw_cold    COLD    VSS 4f
cw_biasok  BIAS_OK VSS 4f
cw_byp1    BYP_N1  VSS 3f
cw_byp2    BYP_N2  VSS 3f
cw_byp3    BYP_N3  VSS 3f
cw_byp4    BYP_N4  VSS 3f

.ends estro_top
