* leakage: RF off, 1.2 V forced on VOUT, sequencer clocked into the leakage screen

.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/board.spice
.include $ROOT/spice/wharfrect_analog.spice
.include $ROOT/spice/wharfrect.spice

* tester: VDDT, TMODE high at 100 ns, 37 TCLK pulses at 50 MHz through 50 ohm with
* 1 ns edges, the last at 870 ns
vvddt vddt_pin 0 {vdd}
rvddt vddt_pin vddt 1
vtmode tmode_pin 0 pwl(0 0 100n 0 101n {vdd})
rtmode tmode_pin tmode 50
vtclk tclk_pin 0 pwl(
+ 0 0 150n 0 151n {vdd} 160n {vdd} 161n 0 170n 0
+ 171n {vdd} 180n {vdd} 181n 0 190n 0 191n {vdd} 200n {vdd}
+ 201n 0 210n 0 211n {vdd} 220n {vdd} 221n 0 230n 0
+ 231n {vdd} 240n {vdd} 241n 0 250n 0 251n {vdd} 260n {vdd}
+ 261n 0 270n 0 271n {vdd} 280n {vdd} 281n 0 290n 0
+ 291n {vdd} 300n {vdd} 301n 0 310n 0 311n {vdd} 320n {vdd}
+ 321n 0 330n 0 331n {vdd} 340n {vdd} 341n 0 350n 0
+ 351n {vdd} 360n {vdd} 361n 0 370n 0 371n {vdd} 380n {vdd}
+ 381n 0 390n 0 391n {vdd} 400n {vdd} 401n 0 410n 0
+ 411n {vdd} 420n {vdd} 421n 0 430n 0 431n {vdd} 440n {vdd}
+ 441n 0 450n 0 451n {vdd} 460n {vdd} 461n 0 470n 0
+ 471n {vdd} 480n {vdd} 481n 0 490n 0 491n {vdd} 500n {vdd}
+ 501n 0 510n 0 511n {vdd} 520n {vdd} 521n 0 530n 0
+ 531n {vdd} 540n {vdd} 541n 0 550n 0 551n {vdd} 560n {vdd}
+ 561n 0 570n 0 571n {vdd} 580n {vdd} 581n 0 590n 0
+ 591n {vdd} 600n {vdd} 601n 0 610n 0 611n {vdd} 620n {vdd}
+ 621n 0 630n 0 631n {vdd} 640n {vdd} 641n 0 650n 0
+ 651n {vdd} 660n {vdd} 661n 0 670n 0 671n {vdd} 680n {vdd}
+ 681n 0 690n 0 691n {vdd} 700n {vdd} 701n 0 710n 0
+ 711n {vdd} 720n {vdd} 721n 0 730n 0 731n {vdd} 740n {vdd}
+ 741n 0 750n 0 751n {vdd} 760n {vdd} 761n 0 770n 0
+ 771n {vdd} 780n {vdd} 781n 0 790n 0 791n {vdd} 800n {vdd}
+ 801n 0 810n 0 811n {vdd} 820n {vdd} 821n 0 830n 0
+ 831n {vdd} 840n {vdd} 841n 0 850n 0 851n {vdd} 860n {vdd}
+ 861n 0 870n 0 871n {vdd} 880n {vdd} 881n 0 )
rtclk tclk_pin tclk 50
catest atest 0 10p

* VOUT forced at 1.2 V through 10 ohm; RF off
vforce vout_pin 0 1.2
rforce vout_pin vout 10
cstore vout 0 10p
xboard rfp rfn board dbm=-300

xdut rfp rfn vout ready atest tclk tmode vddt 0 wharfrect

* the default reltol lets a flip-flop miss its capture on a 1 ns clock edge at ff_hot
.options reltol=1e-4


* KLU solves the macro about a third faster than the default sparse solver
.options klu
.control
set num_threads=1
save v(vout) v(vddt) v(xdut.dis) v(xdut.code0) v(xdut.sel_vout) i(vforce)
tran 1n 5u 0 5n

* current drawn from the force in step 37, in nA, once the disabled reference
* has discharged its nodes (over 2 us at ff_hot)
meas tran i_force avg i(vforce) from=4.5u to=4.99u
let i_reverse = -i_force*1e9

* the screen's state: DIS high, sink and mux off
meas tran vdd_level find v(vddt) at=4.99u
meas tran dis_level find v(xdut.dis) at=4.99u
meas tran code_level find v(xdut.code0) at=4.99u
meas tran mux_level find v(xdut.sel_vout) at=4.99u
let screen_ok = (dis_level gt 0.5*vdd_level) * (code_level lt 0.1) * (mux_level lt 0.1)
print i_reverse screen_ok
.endc
.end
