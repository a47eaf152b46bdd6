v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dowref.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -20 -70 3 0 {name=p1 lab=die_avdd}
C {iopin.sym} 20 -70 3 0 {name=p2 lab=die_dvdd}
C {iopin.sym} 0 70 1 0 {name=p3 lab=die_vss}
C {iopin.sym} 120 -10 0 0 {name=p4 lab=die_ibias}
C {iopin.sym} 120 10 0 0 {name=p5 lab=die_atest}
C {iopin.sym} -120 -20 2 0 {name=p6 lab=die_pd}
C {iopin.sym} -120 0 2 0 {name=p7 lab=die_tsel}
C {iopin.sym} -120 20 2 0 {name=p8 lab=die_fs}
