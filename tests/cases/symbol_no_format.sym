v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="name=x1"
spice_sym_def="* ldo and its leaves are in build/ldo_full.spice"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VOUT dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VSNS dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VREF dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
T {VIN} -95 -44 0 0 0.2 0.2 {}
T {VSS} -95 36 0 0 0.2 0.2 {}
T {VOUT} 95 -44 0 1 0.2 0.2 {}
T {VSNS} 95 -24 0 1 0.2 0.2 {}
T {VREF} -95 -24 0 0 0.2 0.2 {}
T {IBIAS} -95 -4 0 0 0.2 0.2 {}
T {EN} -95 16 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -80 0 1 0.2 0.2 {}
