Drawn column write and read
* Row r is written in cycles r and r + 33 and read in cycles r + 16 and r + 49, so that the
* 40 ns data clock writes the inverse checkerboard in the second pass.

.param vint={vdd}
.param vpark=0.25
.param tsae=4 $ ns from RWL to SAE, the bitline budget of a read at the slow corner
* SAE is a stimulus here. It stands for the control's sense enable, which the replica of
* the weakest 1 fires, and it stays high until the end of the read as the completion would hold it.
.param cycle=20n
.param period={33*cycle}

* supplies and reference levels behind their source resistance
vvint vint 0 {vint}
vvss vss 0 0
vparksrc parksrc 0 {vpark}
rpark parksrc vpark 1k
vrefsrc refsrc 0 {vint-0.2}
rref refsrc vref_sa 10k

* column strobes, each behind 1 kOhm
vpcb pcbsrc 0 pulse(0 {vint} 0.2n 0.2n 0.2n 9.5n {cycle})
rpcb pcbsrc pcb 1k
vwen wensrc 0 pulse(0 {vint} 0.4n 0.2n 0.2n {16*cycle-9.7n} {period})
rwen wensrc wen 1k
vd dsrc 0 pulse(0 {vint} 0.2n 0.2n 0.2n {cycle-0.2n} {2*cycle})
rd dsrc d 1k
vsae saesrc 0 pulse(0 {vint} {1.1n+tsae*1n} 0.2n 0.2n {8.6n-tsae*1n} {cycle})
rsae saesrc sae 1k

* word lines
vwwl0 wwlsrc0 0 pulse(0 {vint} {0*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl0 wwlsrc0 wwl0 1k
vwwl1 wwlsrc1 0 pulse(0 {vint} {1*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl1 wwlsrc1 wwl1 1k
vwwl2 wwlsrc2 0 pulse(0 {vint} {2*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl2 wwlsrc2 wwl2 1k
vwwl3 wwlsrc3 0 pulse(0 {vint} {3*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl3 wwlsrc3 wwl3 1k
vwwl4 wwlsrc4 0 pulse(0 {vint} {4*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl4 wwlsrc4 wwl4 1k
vwwl5 wwlsrc5 0 pulse(0 {vint} {5*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl5 wwlsrc5 wwl5 1k
vwwl6 wwlsrc6 0 pulse(0 {vint} {6*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl6 wwlsrc6 wwl6 1k
vwwl7 wwlsrc7 0 pulse(0 {vint} {7*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl7 wwlsrc7 wwl7 1k
vwwl8 wwlsrc8 0 pulse(0 {vint} {8*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl8 wwlsrc8 wwl8 1k
vwwl9 wwlsrc9 0 pulse(0 {vint} {9*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl9 wwlsrc9 wwl9 1k
vwwl10 wwlsrc10 0 pulse(0 {vint} {10*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl10 wwlsrc10 wwl10 1k
vwwl11 wwlsrc11 0 pulse(0 {vint} {11*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl11 wwlsrc11 wwl11 1k
vwwl12 wwlsrc12 0 pulse(0 {vint} {12*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl12 wwlsrc12 wwl12 1k
vwwl13 wwlsrc13 0 pulse(0 {vint} {13*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl13 wwlsrc13 wwl13 1k
vwwl14 wwlsrc14 0 pulse(0 {vint} {14*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl14 wwlsrc14 wwl14 1k
vwwl15 wwlsrc15 0 pulse(0 {vint} {15*cycle+0.9n} 0.2n 0.2n 8.8n {period})
rwwl15 wwlsrc15 wwl15 1k
vrwl0 rwlsrc0 0 pulse({vint} 0 {16*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl0 rwlsrc0 rwl0 1k
vrwl1 rwlsrc1 0 pulse({vint} 0 {17*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl1 rwlsrc1 rwl1 1k
vrwl2 rwlsrc2 0 pulse({vint} 0 {18*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl2 rwlsrc2 rwl2 1k
vrwl3 rwlsrc3 0 pulse({vint} 0 {19*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl3 rwlsrc3 rwl3 1k
vrwl4 rwlsrc4 0 pulse({vint} 0 {20*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl4 rwlsrc4 rwl4 1k
vrwl5 rwlsrc5 0 pulse({vint} 0 {21*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl5 rwlsrc5 rwl5 1k
vrwl6 rwlsrc6 0 pulse({vint} 0 {22*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl6 rwlsrc6 rwl6 1k
vrwl7 rwlsrc7 0 pulse({vint} 0 {23*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl7 rwlsrc7 rwl7 1k
vrwl8 rwlsrc8 0 pulse({vint} 0 {24*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl8 rwlsrc8 rwl8 1k
vrwl9 rwlsrc9 0 pulse({vint} 0 {25*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl9 rwlsrc9 rwl9 1k
vrwl10 rwlsrc10 0 pulse({vint} 0 {26*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl10 rwlsrc10 rwl10 1k
vrwl11 rwlsrc11 0 pulse({vint} 0 {27*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl11 rwlsrc11 rwl11 1k
vrwl12 rwlsrc12 0 pulse({vint} 0 {28*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl12 rwlsrc12 rwl12 1k
vrwl13 rwlsrc13 0 pulse({vint} 0 {29*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl13 rwlsrc13 rwl13 1k
vrwl14 rwlsrc14 0 pulse({vint} 0 {30*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl14 rwlsrc14 rwl14 1k
vrwl15 rwlsrc15 0 pulse({vint} 0 {31*cycle+1.1n} 0.2n 0.2n 8.6n {period})
rrwl15 rwlsrc15 rwl15 1k

* drawn column and its output load
xcol vint vss vpark vref_sa pcb wen sae d q done wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
cq q 0 20f

* completion line, pulled up while SAE is high as the control does during a read
rdone saesrc done 20k
cdone done 0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Steps stay under 0.1 ns, because a longer step can pass over a latch decision.
save v(vint) v(sae) v(q) v(xcol.xsa.refl) v(xcol.rbl)
tran 0.05n 1300n 0 0.1n
let rbl = v(xcol.rbl)
let refl = v(xcol.xsa.refl)
wrdata column.dat v(vint) v(sae) v(q) refl rbl
.endc
.end
