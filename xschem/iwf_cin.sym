v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vssa dir=inout}
L 4 -80 0 -60 0 {}
T {vssa} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=inout}
L 4 -80 20 -60 20 {}
T {inp} -55 14 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=inn dir=inout}
L 4 80 20 60 20 {}
T {inn} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.2 0.2 {}
