* static gates of the periphery, sized at each instance
* junctions assume a contacted diffusion 0.29 um long on each side

.subckt inv a y vp vn wn=0.42 wp=0.84 l=0.15
xp y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

.subckt nand2 a b y vp vn wn=0.84 wp=0.84
xpa y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* b sits at the output so a late b sees the stack node already discharged
xnb y b x vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xna x a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
.ends

.subckt nand3 a b c y vp vn wn=1.26 wp=0.84
xpa y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xnc y c x1 vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xnb x1 b x2 vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xna x2 a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
.ends

.subckt nor2 a b y vp vn wn=0.42 wp=1.68
* a sits at the rail, so a static a (sleep) isolates the stack node
xpa x a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b x vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xna y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

.subckt nor3 a b c y vp vn wn=0.42 wp=2.52
* a sits at the rail, c at the output
xpa x1 a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb x2 b x1 vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.15*wp} pd={wp+0.3} ps={wp+0.3}
xpc y c x2 vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xna y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends

* clocked inverter, drives y from a while en is high
.subckt tinv a en enb y vp vn wn=0.42 wp=0.84
xpa x1 a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpe y enb x1 vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xne y en x2 vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xna x2 a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
.ends

* gate load of a given area, for delay chains that must track the wordline drivers
.subckt gateload a vn w=1 l=0.15
xn vn a vn vn sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends
