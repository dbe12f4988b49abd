v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
template="name=M1
model=sg13_hv_nmos
spiceprefix=X
w=10u
l=0.45u
ng=2
m=1
ad=0
pd=0
as=0
ps=0"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -20 0 20 {}
L 4 8 -22 8 22 {}
L 4 8 -18 20 -18 {}
L 4 20 -18 20 -30 {}
L 4 8 18 20 18 {}
L 4 20 18 20 30 {}
L 4 8 0 20 0 {}
L 4 12 14 20 18 {}
L 4 12 22 20 18 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@model w=@w l=@l ng=@ng m=@m} 25 -30 0 0 0.15 0.15 {}
T {ad=@ad pd=@pd as=@as ps=@ps} 25 20 0 0 0.15 0.15 {}
T {D} 24 -22 0 0 0.12 0.12 {}
T {S} 24 10 0 0 0.12 0.12 {}
T {B} 24 -6 0 0 0.12 0.12 {}
