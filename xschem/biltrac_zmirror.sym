v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 190 -100 190 -100 -10 {}
B 5 117.5 7.5 122.5 12.5 {name=VDD dir=inout}
L 4 120 10 100 10 {}
T {VDD} 90 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VSS dir=inout}
L 4 120 30 100 30 {}
T {VSS} 90 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=EN dir=in}
L 4 -120 50 -100 50 {}
T {EN} -90 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=ENB dir=in}
L 4 -120 70 -100 70 {}
T {ENB} -90 64 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ZI dir=inout}
L 4 120 90 100 90 {}
T {ZI} 90 84 0 1 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=ib_zm dir=in}
L 4 -120 110 -100 110 {}
T {ib_zm} -90 104 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=S dir=out}
L 4 120 130 100 130 {}
T {S} 90 124 0 1 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=RANGE dir=in}
L 4 -120 150 -100 150 {}
T {RANGE} -90 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=RDY dir=in}
L 4 -120 170 -100 170 {}
T {RDY} -90 164 0 0 0.2 0.2 {}
T {@symname} 0 195 0 0 0.25 0.25 {}
T {@name} -100 -30 0 0 0.25 0.25 {}
