* wharfrect_analog
.subckt wharfrect_analog RFP RFN VOUT READY ATEST VDDT SEL_S1 SEL_S2 SEL_VOUT SEL_VREF
+ CODE0 CODE1 CODE2 CODE3 CODE4 DIS VSS

* rectifier chain and its multiplier
xipvm RFP RFN GP GN CT VSS ipvm
xcore RFP RFN GP GN CT MID S1 S2 VOUT VSS igr_core
xdecap VOUT VSS decap

* housekeeping on VOUT
xvref VOUT VREF NBIAS DIS REF_OK VSS vref
xready VOUT VREF NBIAS DIS READY REF_OK VSS ready_det
xlimit VOUT VREF NBIAS DIS REF_OK PORT_GATE VSS limiter
xport RFP RFN PORT_GATE VSS port_shunt
xdet RFP RFN MID PORT_GATE VSS port_det

* test path
xshift SEL_S1 SEL_S2 SEL_VOUT SEL_VREF CODE0 CODE1 CODE2 CODE3 CODE4 DIS VOUT VSS level_shift
xbuffer VREF VREFB VBN VDDT VSS vref_buffer
xmux ATEST S1 S2 VOUT VREFB SEL_S1 SEL_S2 SEL_VOUT SEL_VREF VSS test_mux
xsink VOUT VBN CODE0 CODE1 CODE2 CODE3 CODE4 VSS load_sink

* estimated wire loads: VOUT and VREF routing across the macro
cwvout VOUT VSS 40f
cwvref VREF VSS 5f
.ends wharfrect_analog
