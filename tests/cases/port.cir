known sinusoids on a resistor and on a parallel RC port
* offset sinusoid with a 30 degree phase into 1 kohm, its current sensed both ways
Vsig sig 0 SIN(0.3 0.5 915e6 0 0 30)
Vfwd sig fwd 0
Rfwd fwd 0 1k
Vrev rev sig 0
Rrev rev 0 1k

* 2 kohm parallel 0.5 pF port fed from 50 ohm
Vrf rf 0 SIN(0 1 915e6)
Rsrc rf drive 50
Vin drive port 0
Rp port 0 2k
Cp port 0 0.5p

.control
set num_threads=1
tran 10p 22n
write port.raw v(sig) i(vfwd) i(vrev) v(port) i(vin)
set filetype=ascii
write port_ascii.raw v(sig) i(vfwd) i(vrev) v(port) i(vin)
.endc
.end
