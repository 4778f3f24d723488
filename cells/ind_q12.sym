v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist ind_q12 l=@l f0=@f0"
template="name=L1 spiceprefix=X l=100p f0=60g"
}
V {}
S {}
E {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -6.25 0 0 0.2 0.2 {}
T {Q=12 at @f0} 15 6.25 0 0 0.2 0.2 {}
