v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist @value"
template="name=R1 value=\{10k*rfac\}"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
P 4 9 0 -20 5 -17 -5 -12 5 -7 -5 -2 5 3 -5 8 5 13 0 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@value} 10 -10 0 0 0.2 0.2 {}
T {@name} 10 5 0 0 0.2 0.2 {}
