v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wsw=@wsw nfsw=@nfsw"
template="name=x1 wsw=64 nfsw=8"
}
V {}
S {}
E {}
B 4 -60 -10 60 190 {}
T {@symname} -50 -30 0 0 0.3 0.3 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IN dir=inout}
T {IN} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=OUT dir=inout}
T {OUT} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=G dir=in}
T {G} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=S dir=inout}
T {S} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=SH dir=in}
T {SH} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VDDH dir=inout}
T {VDDH} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=GND dir=inout}
T {GND} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=SNS dir=out}
T {SNS} -55 144 0 0 0.2 0.2 {}
