v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil L=@L Q=@Q kdc=\{coil_kdc\}"
template="name=L1 L=1n Q=16 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -20 0 0 0.2 0.2 {}
T {L=@L Q=@Q} 10 0 0 0 0.2 0.2 {}
T {lumped coil, design/coil.spice} 10 10 0 0 0.15 0.15 {}
