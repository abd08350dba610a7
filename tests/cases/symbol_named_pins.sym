v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VIN @@VSS @@VOUT three_pins"
template="name=x1"
}
V {}
S {}
E {}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
