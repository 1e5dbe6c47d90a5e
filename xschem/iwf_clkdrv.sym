v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=clkc dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=clkcb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=en dir=out}
T {vdda} 5 -75 0 0 0.2 0.2 {}
T {vssa} 5 55 0 0 0.2 0.2 {}
T {clk} -75 -30 0 0 0.2 0.2 {}
T {pd} -75 10 0 0 0.2 0.2 {}
T {clkc} 75 -50 0 1 0.2 0.2 {}
T {clkcb} 75 -10 0 1 0.2 0.2 {}
T {en} 75 30 0 1 0.2 0.2 {}
T {@symname} -70 -110 0 0 0.25 0.25 {}
T {@name} -70 110 0 0 0.25 0.25 {}
