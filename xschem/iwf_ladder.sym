v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -100 0 -80 0 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdda dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vssa dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=t13 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=t14 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=t15 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=t16 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=t17 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=t18 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=t19 dir=out}
T {vdda} 5 -175 0 0 0.2 0.2 {}
T {vssa} 5 155 0 0 0.2 0.2 {}
T {en} -75 -10 0 0 0.2 0.2 {}
T {t13} 75 -130 0 1 0.2 0.2 {}
T {t14} 75 -90 0 1 0.2 0.2 {}
T {t15} 75 -50 0 1 0.2 0.2 {}
T {t16} 75 -10 0 1 0.2 0.2 {}
T {t17} 75 30 0 1 0.2 0.2 {}
T {t18} 75 70 0 1 0.2 0.2 {}
T {t19} 75 110 0 1 0.2 0.2 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.25 0.25 {}
