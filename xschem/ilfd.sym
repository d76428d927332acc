v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=injp dir=in pinnumber=1}
T {injp} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=injn dir=in pinnumber=2}
T {injn} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t0 dir=in pinnumber=3}
T {t0} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t1 dir=in pinnumber=4}
T {t1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t2 dir=in pinnumber=5}
T {t2} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t3 dir=in pinnumber=6}
T {t3} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ib dir=in pinnumber=7}
T {ib} -95 114 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ip dir=out pinnumber=8}
T {ip} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=in dir=out pinnumber=9}
T {in} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=qp dir=out pinnumber=10}
T {qp} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=qn dir=out pinnumber=11}
T {qn} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=vreg dir=inout pinnumber=12}
T {vreg} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout pinnumber=13}
T {vss} 95 94 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
