v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* holis_top is defined by circuits/holis_top.spice with its leaves, or by the extracted macro"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iin dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vref dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=range dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {iin} -75 -67 0 0 0.2 0.2 {}
T {vref} -75 -37 0 0 0.2 0.2 {}
T {ibias} -75 -7 0 0 0.2 0.2 {}
T {range} -75 23 0 0 0.2 0.2 {}
T {en} -75 53 0 0 0.2 0.2 {}
T {out} 50 -7 0 0 0.2 0.2 {}
