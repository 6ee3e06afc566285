v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: trimmed replica current into REP and VCAS for the core cascode} -700 -1020 0 0 0.4 0.4 {}
T {ports} -700 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} -680 -880 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -680 -850 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -680 -820 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -680 -790 0 0 {name=p4 lab=B2}
C {devices/ipin.sym} -680 -760 0 0 {name=p5 lab=B3}
C {devices/iopin.sym} -680 -730 0 0 {name=p6 lab=REP}
C {devices/opin.sym} -680 -670 0 0 {name=p8 lab=VCAS}
C {devices/iopin.sym} -680 -640 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -680 -610 0 0 {name=p10 lab=VSS}

T {NMOS input, self-biased wide-swing cascode} -420 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -40 0 0 {name=RN
W=1.41
L=12.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l_rn_p sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -300 -10 0 1 {name=l_rn_m sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l_rn_b sig_type=std_logic lab=VSS}
T {3.2 kohm: 100 uA sets the input
mirror Vds near 0.3 V, so
Vds - Vdsat of 0.15 V or more} -420 20 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNCI
L=0.5
W=120
nf=60
mult=1
ad=17.4
pd=137.4
as=17.98
ps=142
nrd=0.00242
nrs=0.00242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_mnci_d sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mnci_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_mnci_s sig_type=std_logic lab=nin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_mnci_b sig_type=std_logic lab=VSS}
T {60 units of 2/0.5: cascode,
short L for a low Vdsat} -40 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI
L=1
W=120
nf=60
mult=1
ad=17.4
pd=137.4
as=17.98
ps=142
nrd=0.00242
nrs=0.00242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_mni_d sig_type=std_logic lab=nin}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_mni_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_mni_s sig_type=std_logic lab=nsi}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_mni_b sig_type=std_logic lab=VSS}
T {60 units of 2/1 (100 uA): long L
for matching and output resistance} -40 250 0 0 0.15 0.15 {}

T {trim sinks: base 48 units, bits 2, 4, 8, 16 units, one 2/1 unit with a 2/0.5 cascode and a 1/0.15 switch throughout} 300 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNCBASE
L=0.5
W=96
nf=48
mult=1
ad=13.92
pd=109.9
as=14.5
ps=114.5
nrd=0.003021
nrs=0.003021
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_mncbase_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_mncbase_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_mncbase_s sig_type=std_logic lab=nbase}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_mncbase_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNBASE
L=1
W=96
nf=48
mult=1
ad=13.92
pd=109.9
as=14.5
ps=114.5
nrd=0.003021
nrs=0.003021
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l_mnbase_d sig_type=std_logic lab=nbase}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_mnbase_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_mnbase_s sig_type=std_logic lab=nsbase}
C {devices/lab_pin.sym} 320 200 0 1 {name=l_mnbase_b sig_type=std_logic lab=VSS}
T {base, 48 units (80 uA): 45 for
the code-0 current and 3 that take
back the 5 uA MPU feeds into vpd} 260 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MSB0
L=0.15
W=2
nf=2
mult=1
ad=0.58
pd=5.16
as=0.58
ps=5.16
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l_msb0_d sig_type=std_logic lab=ns0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l_msb0_g sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l_msb0_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l_msb0_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNCB0
L=0.5
W=4
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_mncb0_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_mncb0_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_mncb0_s sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_mncb0_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB0
L=1
W=4
nf=2
mult=1
ad=0.58
pd=4.58
as=1.16
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_mnb0_d sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_mnb0_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_mnb0_s sig_type=std_logic lab=ns0}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_mnb0_b sig_type=std_logic lab=VSS}
T {bit 0, 2 units (3.3 uA); its switch
sits in the sink's source with a full
VDD on its gate, one 1/0.15 finger a
unit as in every branch} 560 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MSB1
L=0.15
W=4
nf=4
mult=1
ad=0.87
pd=7.74
as=0.87
ps=7.74
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l_msb1_d sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l_msb1_g sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l_msb1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l_msb1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNCB1
L=0.5
W=8
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_mncb1_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_mncb1_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_mncb1_s sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_mncb1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNB1
L=1
W=8
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l_mnb1_d sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l_mnb1_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 920 230 0 1 {name=l_mnb1_s sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 920 200 0 1 {name=l_mnb1_b sig_type=std_logic lab=VSS}
T {bit 1, 4 units (6.7 uA)} 860 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSB2
L=0.15
W=8
nf=8
mult=1
ad=1.45
pd=12.9
as=1.45
ps=12.9
nrd=0.03625
nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l_msb2_d sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l_msb2_g sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l_msb2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l_msb2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNCB2
L=0.5
W=16
nf=8
mult=1
ad=2.32
pd=18.32
as=2.9
ps=22.9
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_mncb2_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_mncb2_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_mncb2_s sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_mncb2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNB2
L=1
W=16
nf=8
mult=1
ad=2.32
pd=18.32
as=2.9
ps=22.9
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l_mnb2_d sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_mnb2_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_mnb2_s sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l_mnb2_b sig_type=std_logic lab=VSS}
T {bit 2, 8 units (13.3 uA)} 1160 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MSB3
L=0.15
W=16
nf=16
mult=1
ad=2.61
pd=23.22
as=2.61
ps=23.22
nrd=0.01812
nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l_msb3_d sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l_msb3_g sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l_msb3_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l_msb3_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNCB3
L=0.5
W=32
nf=16
mult=1
ad=4.64
pd=36.64
as=5.22
ps=41.22
nrd=0.00906
nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_mncb3_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_mncb3_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_mncb3_s sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_mncb3_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNB3
L=1
W=32
nf=16
mult=1
ad=4.64
pd=36.64
as=5.22
ps=41.22
nrd=0.00906
nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l_mnb3_d sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l_mnb3_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l_mnb3_s sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l_mnb3_b sig_type=std_logic lab=VSS}
T {bit 3, 16 units (26.7 uA)} 1460 250 0 0 0.15 0.15 {}

T {PMOS low-voltage cascode, 1:1 into REP} -420 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MPI
L=2
W=240
nf=48
mult=1
ad=34.8
pd=253.9
as=36.25
ps=264.5
nrd=0.00121
nrs=0.00121
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l_mpi_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l_mpi_g sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l_mpi_d sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l_mpi_b sig_type=std_logic lab=VDD}
T {240/2 lvt: pfet_01v8 needs 1.2 V of Vsg
at ss -40 C, leaving the sinks no room;
long L for matching into REP} -420 -860 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPCI
L=0.5
W=480
nf=96
mult=1
ad=69.6
pd=507.8
as=71.05
ps=518.4
nrd=0.0006
nrs=0.0006
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l_mpci_s sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l_mpci_g sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l_mpci_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l_mpci_b sig_type=std_logic lab=VDD}
T {480/0.5: wide and short for a Vdsat
near 0.1 V; drains into vpd, 0.23 V
under the mirror gate} -420 -660 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=RXA
W=0.69
L=76
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l_rxa_p sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 0 -410 0 1 {name=l_rxa_m sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l_rxa_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -340 0 0 {name=RXB
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l_rxb_p sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l_rxb_m sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l_rxb_b sig_type=std_logic lab=VSS}
T {MPU's flat 5 uA runs down RXA and RXB
into vpd: 0.18 V from vpg to the cascode
gate, 0.23 V to vpd. MPI and MPCI share
Vsg(MPI) plus that 0.23 V, which holds
when lvt's Vth falls to 0.16 V (ff, 125 C)} -420 -400 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -420 0 0 {name=MPU
L=1
W=20
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l_mpu_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l_mpu_g sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l_mpu_d sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l_mpu_b sig_type=std_logic lab=VDD}
T {a quarter of MPF, 5 uA,
flat over code and corner} 260 -370 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -420 0 0 {name=CRX
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l_crx_c0 sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l_crx_c1 sig_type=std_logic lab=vpg}
T {1.4 pF across RXA and RXB: without
it the diode loop through 46 kohm
overshoots a code step by 40%} 520 -370 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=MPO
L=2
W=240
nf=48
mult=1
ad=34.8
pd=253.9
as=36.25
ps=264.5
nrd=0.00121
nrs=0.00121
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l_mpo_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l_mpo_g sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l_mpo_d sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l_mpo_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MPCO
L=0.5
W=480
nf=96
mult=1
ad=69.6
pd=507.8
as=71.05
ps=518.4
nrd=0.0006
nrs=0.0006
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l_mpco_s sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l_mpco_g sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l_mpco_d sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l_mpco_b sig_type=std_logic lab=VDD}
T {copies of MPI and MPCI:
1:1 into REP, 0.64 V of room
at ss -40 C and 1.62 V} 260 -550 0 0 0.15 0.15 {}

T {VCAS stack} 600 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MPV
L=1
W=100
nf=20
mult=1
ad=14.5
pd=105.8
as=15.95
ps=116.4
nrd=0.0029
nrs=0.0029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l_mpv_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l_mpv_g sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l_mpv_d sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l_mpv_b sig_type=std_logic lab=VDD}
T {1.25 times MPF (25 uA, flat), not cascoded:
VCAS is an M2 finger's Vgs plus a fixed offset,
so M1's margin holds from code 0 to 15. L of 1
keeps its Vdsat low enough for the raised VCAS} 560 -750 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MNV
L=0.15
W=0.7
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143
nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l_mnv_d sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l_mnv_g sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l_mnv_s sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l_mnv_b sig_type=std_logic lab=VSS}
T {0.7/0.15 at 25 uA, denser than M2:
its extra Vgs lifts VCAS by about 40 mV
at every corner, where a longer RV would
bring the sheet's 15% spread with it} 560 -550 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=RV
W=1.41
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l_rv_p sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l_rv_m sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l_rv_b sig_type=std_logic lab=VSS}
T {about 13.5 kohm at a flat 25 uA: 0.34 V over
an M2 finger's Vgs sets the Vds of M1 and M1r} 860 -550 0 0 0.15 0.15 {}

T {gate bias} 1200 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -800 0 0 {name=CREP
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -800 0 0 {name=CREPB
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l_crepb_c0 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l_crepb_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -800 0 0 {name=CREPC
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -830 0 1 {name=l_crepc_c0 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l_crepc_c1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l_crep_c0 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l_crep_c1 sig_type=std_logic lab=VSS}
T {4.1 pF in three 26 um units (the generator stops at 30 um): with 1/gm of the replica
(about 0.6 k) a pole near 65 MHz
filters mirror noise before the gate's RB.
c0 (capm, top) on REP,
c1 (met3, bottom) to VSS} 1160 -750 0 0 0.15 0.15 {}


T {always-on switches and the flat VCAS feed} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSI
L=0.15
W=60
nf=60
mult=1
ad=8.99
pd=79.98
as=8.99
ps=79.98
nrd=0.004833
nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_msi_d sig_type=std_logic lab=nsi}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_msi_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_msi_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_msi_b sig_type=std_logic lab=VSS}
T {always on, one 1/0.15 finger a unit
like every trim switch, so that
every branch drops the same} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MSBASE
L=0.15
W=48
nf=48
mult=1
ad=6.96
pd=61.92
as=7.25
ps=64.5
nrd=0.006042
nrs=0.006042
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_msbase_d sig_type=std_logic lab=nsbase}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_msbase_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_msbase_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_msbase_b sig_type=std_logic lab=VSS}
T {always on, 48 units} 260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNCF
L=0.5
W=24
nf=12
mult=1
ad=3.48
pd=27.48
as=4.06
ps=32.06
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l_mncf_d sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l_mncf_g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l_mncf_s sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l_mncf_b sig_type=std_logic lab=VSS}
T {flat 12 units (20 uA) into MPF,
which feeds VCAS and MPU:
neither may follow the code} 2360 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MNF
L=1
W=24
nf=12
mult=1
ad=3.48
pd=27.48
as=4.06
ps=32.06
nrd=0.01208
nrs=0.01208
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l_mnf_d sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l_mnf_g sig_type=std_logic lab=vng}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l_mnf_s sig_type=std_logic lab=nsf}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l_mnf_b sig_type=std_logic lab=VSS}
T {12 units} 2360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSF
L=0.15
W=12
nf=12
mult=1
ad=1.74
pd=15.48
as=2.03
ps=18.06
nrd=0.02417
nrs=0.02417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l_msf_d sig_type=std_logic lab=nsf}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l_msf_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l_msf_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l_msf_b sig_type=std_logic lab=VSS}
T {always on, 12 units} 2360 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=MPF
L=1
W=80
nf=16
mult=1
ad=11.6
pd=84.64
as=13.05
ps=95.22
nrd=0.003625
nrs=0.003625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l_mpf_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l_mpf_g sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l_mpf_d sig_type=std_logic lab=vpf}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l_mpf_b sig_type=std_logic lab=VDD}
T {diode of the flat feed, 20 uA} 2360 -750 0 0 0.15 0.15 {}
