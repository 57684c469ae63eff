* ------------------------------------------------------------------------------
* estro_top.spice  ESTRO analog core and decoders
* ------------------------------------------------------------------------------
* Included by the benches, never listed as a cell, so that drawn leaves stay
* visible. The release counter is RTL and sits outside, on DEC_L.

.subckt estro_top VDDA VCORE VSS LVL0 LVL1 LVL2 TRIM0 TRIM1 TRIM2 TRIM3 PD DEC_L VDDA_OK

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
xlspd    VCORE VDDA VSS PD  PD_H  PD_HN  estro_lsup

* ------------------------------------------------------------------------------
* VDDA core
* ------------------------------------------------------------------------------
xbias VDDA VSS PD_H IBN COLD BIAS_OK VDRAIN PWRUP estro_bias
* The trim segments take the VCORE thermometer directly, since their switches
* sit at VREF
xref  VDDA VSS VREF T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDRAIN estro_ref
xwells VSS VREF VDRAIN estro_wells
xdiv  VDDA VSS TAP BYP_N1 BYP_N2 BYP_N3 BYP_N4 PD_H COLD IBN PWRUP estro_div
xcomp VDDA VSS TAP VREF IBN PD_H BIAS_OK DEC_H estro_comp

* ------------------------------------------------------------------------------
* Down shifters
* ------------------------------------------------------------------------------
xlsdn VCORE VDDA VSS DEC_H DEC_L estro_lsdn
* A second shifter with its input on VDDA gives the release logic a VDDA
* presence flag that is low from VCORE's first moment and draws no static
* current in either state
xlsok VCORE VDDA VSS VDDA VDDA_OK estro_lsdn

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors stand for routing until the core is drawn and extracted.
cw_tap     TAP     VSS 6f
cw_vref    VREF    VSS 6f
cw_dech    DEC_H   VSS 4f
cw_decl    DEC_L   VSS 4f
cw_vddaok  VDDA_OK VSS 4f
cw_pdh     PD_H    VSS 12f
cw_ibn     IBN     VSS 4f
cw_vdrain  VDRAIN  VSS 4f
cw_cold    COLD    VSS 4f
cw_biasok  BIAS_OK VSS 4f
cw_pwrup   PWRUP   VSS 4f
cw_byp1    BYP_N1  VSS 3f
cw_byp2    BYP_N2  VSS 3f
cw_byp3    BYP_N3  VSS 3f
cw_byp4    BYP_N4  VSS 3f

.ends estro_top
