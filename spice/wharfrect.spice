* wharfrect
.subckt wharfrect RFP RFN VOUT READY ATEST TCLK TMODE VDDT VSS
xpor VDDT POR_N VSS por
xlogic TCLK TMODE POR_N SEL_S1 SEL_S2 SEL_VOUT SEL_VREF CODE0 CODE1 CODE2 CODE3 CODE4 DIS VDDT VSS sequencer
xanalog RFP RFN VOUT READY ATEST VDDT SEL_S1 SEL_S2 SEL_VOUT SEL_VREF CODE0 CODE1 CODE2 CODE3 CODE4 DIS VSS wharfrect_analog
.ends wharfrect
