v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 380 -100 380 -100 -10 {}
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
B 5 -122.5 87.5 -117.5 92.5 {name=RDY dir=in}
L 4 -120 90 -100 90 {}
T {RDY} -90 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=Y dir=in}
L 4 -120 110 -100 110 {}
T {Y} -90 104 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=X dir=inout}
L 4 120 130 100 130 {}
T {X} 90 124 0 1 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=XS dir=in}
L 4 -120 150 -100 150 {}
T {XS} -90 144 0 0 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=ZO dir=inout}
L 4 120 170 100 170 {}
T {ZO} 90 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=a1 dir=inout}
L 4 120 190 100 190 {}
T {a1} 90 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=b dir=inout}
L 4 120 210 100 210 {}
T {b} 90 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=c dir=inout}
L 4 120 230 100 230 {}
T {c} 90 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=d4 dir=inout}
L 4 120 250 100 250 {}
T {d4} 90 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=cz dir=inout}
L 4 120 270 100 270 {}
T {cz} 90 264 0 1 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=nb dir=in}
L 4 -120 290 -100 290 {}
T {nb} -90 284 0 0 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=vnc dir=in}
L 4 -120 310 -100 310 {}
T {vnc} -90 304 0 0 0.2 0.2 {}
B 5 -122.5 327.5 -117.5 332.5 {name=vpc dir=in}
L 4 -120 330 -100 330 {}
T {vpc} -90 324 0 0 0.2 0.2 {}
B 5 -122.5 347.5 -117.5 352.5 {name=ib_tail dir=in}
L 4 -120 350 -100 350 {}
T {ib_tail} -90 344 0 0 0.2 0.2 {}
B 5 -122.5 367.5 -117.5 372.5 {name=ib_out dir=in}
L 4 -120 370 -100 370 {}
T {ib_out} -90 364 0 0 0.2 0.2 {}
T {@symname} 0 385 0 0 0.25 0.25 {}
T {@name} -100 -30 0 0 0.25 0.25 {}
