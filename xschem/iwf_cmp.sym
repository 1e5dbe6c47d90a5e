v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vssa dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clkc dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clkcb dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=refp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=refn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {vdda} 4 -116 0 0 0.2 0.2 {}
T {vssa} 4 100 0 0 0.2 0.2 {}
T {clkc} -76 -86 0 0 0.2 0.2 {}
T {clkcb} -76 -66 0 0 0.2 0.2 {}
T {inp} -76 -26 0 0 0.2 0.2 {}
T {inn} -76 -6 0 0 0.2 0.2 {}
T {refp} -76 34 0 0 0.2 0.2 {}
T {refn} -76 54 0 0 0.2 0.2 {}
T {outp} 76 -26 0 1 0.2 0.2 {}
T {outn} 76 14 0 1 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.2 0.2 {}
T {@name} 84 -116 0 0 0.2 0.2 {}
