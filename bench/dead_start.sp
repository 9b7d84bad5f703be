* dead_start: whole macro from zero at +10 dBm, through REF_OK, READY and the handover

.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice

.param freq=915e6
* available power; tools/overload_start.py --dbm runs the same start at another level
.param dbm=10
.param a_high={0.5*sqrt(8*50*1e-3*pwr(10, dbm/10))}

* source: floating 50 ohm at dbm, ramped over 20 cycles, and the product
* board's L-section
bsrcp sp cm v = {a_high*min(1, time*freq/20)*sin(2*3.14159265*freq*time)}
bsrcn cm sn v = {a_high*min(1, time*freq/20)*sin(2*3.14159265*freq*time)}
rsrcp sp ap 25
rsrcn sn an 25
rcm cm 0 1e9
ccm cm 0 0.1p
lserp ap bp {board_lser/2}
rserp bp rfp {2*3.14159265*freq*board_lser/2/40}
lsern an bn {board_lser/2}
rsern bn rfn {2*3.14159265*freq*board_lser/2/40}
cshunt rfp rfn {board_cshunt}

* field: test supply and sequencer lines dead
vvddt vddt 0 0
rdead0 sel_s1 0 10meg
rdead1 sel_s2 0 10meg
rdead2 sel_vout 0 10meg
rdead3 sel_vref 0 10meg
rdead4 code0 0 10meg
rdead5 code1 0 10meg
rdead6 code2 0 10meg
rdead7 code3 0 10meg
rdead8 code4 0 10meg
rdead9 dis 0 10meg

* tag: 10 pF of storage and a 2 uA load
xdut rfp rfn vout ready atest vddt sel_s1 sel_s2 sel_vout sel_vref code0 code1 code2 code3 code4 dis 0 wharfrect_analog
cstore vout 0 10p
iload vout 0 2u
cready ready 0 20f


* KLU solves the macro about a third faster than the default sparse solver, with
* the same waveforms to seven digits in a 1 us test-mode run at tt
.options klu
.control
set num_threads=1

* save every device terminal under xdut: tools/overload_start.py writes the
* full list in place of the next line, which alone leaves the stress unjudged
save v(vout) v(ready) v(xdut.ref_ok) v(xdut.vref) v(rfp) v(rfn)

* run from zero for 30 us, past REF_OK and READY
tran 40p 30u 0 40p uic
write dead_start.raw
.endc
.end
