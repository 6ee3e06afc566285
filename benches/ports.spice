* numtune measurement ports
* Port 1 drives the source side of Lg, port 2 is the mixer buffer's 50 ohm input returning to the
* macro's ground. ngspice makes both port resistances noiseless in .noise, so the source's own
* 290 K noise is added by the noise figure computation and the output port counts no noise.
Vport1 src 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50
