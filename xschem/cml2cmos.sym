v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in pinnumber=1}
T {inp} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in pinnumber=2}
T {inn} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out pinnumber=3}
T {out} 95 -6 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ib dir=in pinnumber=4}
T {ib} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in pinnumber=5}
T {pd} -95 54 0 0 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout pinnumber=6}
T {vdd} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout pinnumber=7}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
