v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 input: 200 um in 50 fingers of 4 um, L 0.15. Gate overlap
(0.25 fF/um a side) caps the real part of the input, so no wider} 240 300 0 0 0.2 0.2 {}
T {M2 cascode: 200 um, same as M1. Keeps its
Vdsat near 100 mV with 5 mA} 240 130 0 0 0.2 0.2 {}
T {M1r replica: 1/50 of M1, one 4 um finger} 600 300 0 0 0.2 0.2 {}
T {M2r: 1/50 of M2, holds M1r at the Vds of M1} 600 130 0 0 0.2 0.2 {}
T {VCAS decoupling, 1.9 pF at the generator's 30 um limit. c0 top plate,
c1 bottom plate (met3) on the VSS side} 940 180 0 0 0.2 0.2 {}
T {15 ohm damps 2 pF with the 0.1 nH
ground bond (Z0 7 ohm, Q near 0.5)} 940 290 0 0 0.2 0.2 {}
C {devices/iopin.sym} -150 0 0 1 {name=p1 lab=G}
C {devices/iopin.sym} -150 50 0 1 {name=p2 lab=S}
C {devices/iopin.sym} -150 100 0 1 {name=p3 lab=D}
C {devices/iopin.sym} -150 150 0 1 {name=p4 lab=VCAS}
C {devices/iopin.sym} -150 200 0 1 {name=p5 lab=REP}
C {devices/iopin.sym} -150 250 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1
L=0.15
W=200
nf=50
mult=1
ad=29
pd=214.5
as=30.16
ps=223.08
nrd=0.00145 nrs=0.00145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2
L=0.15
W=200
nf=50
mult=1
ad=29
pd=214.5
as=30.16
ps=223.08
nrd=0.00145 nrs=0.00145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 110 0 1 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 140 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 170 0 1 {name=l7 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 220 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=M1r
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 1 {name=l9 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 540 300 0 0 {name=l10 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 580 330 0 1 {name=l11 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 580 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=M2r
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 110 0 1 {name=l13 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 540 140 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 580 170 0 1 {name=l15 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 580 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l19 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 900 230 0 0 {name=l20 sig_type=std_logic lab=mim_bot}
C {sky130_fd_pr/res_generic_po.sym} 900 300 0 0 {name=R1
W=4
L=1.25
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l21 sig_type=std_logic lab=mim_bot}
C {devices/lab_pin.sym} 900 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 700 400 0 0 {name=Rrep
W=0.3
L=493
model=res_generic_m1
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 370 0 0 {name=l40 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 700 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {Rrep, about 204 ohm of metal 1: 50 times the DC resistance of
the 1.5 nH degeneration coil, so the replica's source drops as
much as M1's. Metal (tc1 3.2e-3) follows the coil's top metal
(3.5e-3) over temperature, where poly (0.5e-3) did not} 740 380 0 0 0.2 0.2 {}
