* Memory core
.subckt edram_core VINT VSS VREF CLK WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BUSY

* Control and row selection
xctl VINT VSS VREF vw CLK WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pcb wen sae ren wph rph done BUSY control
xdec VINT VSS aq0 aq1 aq2 aq3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 row_decoder

* Word line drivers
xwwl0 VINT VSS sel0 wph wwl0 wwl_driver
xwwl1 VINT VSS sel1 wph wwl1 wwl_driver
xwwl2 VINT VSS sel2 wph wwl2 wwl_driver
xwwl3 VINT VSS sel3 wph wwl3 wwl_driver
xwwl4 VINT VSS sel4 wph wwl4 wwl_driver
xwwl5 VINT VSS sel5 wph wwl5 wwl_driver
xwwl6 VINT VSS sel6 wph wwl6 wwl_driver
xwwl7 VINT VSS sel7 wph wwl7 wwl_driver
xwwl8 VINT VSS sel8 wph wwl8 wwl_driver
xwwl9 VINT VSS sel9 wph wwl9 wwl_driver
xwwl10 VINT VSS sel10 wph wwl10 wwl_driver
xwwl11 VINT VSS sel11 wph wwl11 wwl_driver
xwwl12 VINT VSS sel12 wph wwl12 wwl_driver
xwwl13 VINT VSS sel13 wph wwl13 wwl_driver
xwwl14 VINT VSS sel14 wph wwl14 wwl_driver
xwwl15 VINT VSS sel15 wph wwl15 wwl_driver
xrwl0 VINT VSS sel0 rph rwl0 rwl_driver
xrwl1 VINT VSS sel1 rph rwl1 rwl_driver
xrwl2 VINT VSS sel2 rph rwl2 rwl_driver
xrwl3 VINT VSS sel3 rph rwl3 rwl_driver
xrwl4 VINT VSS sel4 rph rwl4 rwl_driver
xrwl5 VINT VSS sel5 rph rwl5 rwl_driver
xrwl6 VINT VSS sel6 rph rwl6 rwl_driver
xrwl7 VINT VSS sel7 rph rwl7 rwl_driver
xrwl8 VINT VSS sel8 rph rwl8 rwl_driver
xrwl9 VINT VSS sel9 rph rwl9 rwl_driver
xrwl10 VINT VSS sel10 rph rwl10 rwl_driver
xrwl11 VINT VSS sel11 rph rwl11 rwl_driver
xrwl12 VINT VSS sel12 rph rwl12 rwl_driver
xrwl13 VINT VSS sel13 rph rwl13 rwl_driver
xrwl14 VINT VSS sel14 rph rwl14 rwl_driver
xrwl15 VINT VSS sel15 rph rwl15 rwl_driver

* Columns
xcol0 VINT VSS vpark vref_sa pcb wen sae dq0 Q0 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol1 VINT VSS vpark vref_sa pcb wen sae dq1 Q1 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol2 VINT VSS vpark vref_sa pcb wen sae dq2 Q2 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol3 VINT VSS vpark vref_sa pcb wen sae dq3 Q3 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol4 VINT VSS vpark vref_sa pcb wen sae dq4 Q4 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol5 VINT VSS vpark vref_sa pcb wen sae dq5 Q5 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol6 VINT VSS vpark vref_sa pcb wen sae dq6 Q6 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol7 VINT VSS vpark vref_sa pcb wen sae dq7 Q7 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol8 VINT VSS vpark vref_sa pcb wen sae dq8 Q8 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol9 VINT VSS vpark vref_sa pcb wen sae dq9 Q9 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol10 VINT VSS vpark vref_sa pcb wen sae dq10 Q10 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol11 VINT VSS vpark vref_sa pcb wen sae dq11 Q11 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol12 VINT VSS vpark vref_sa pcb wen sae dq12 Q12 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol13 VINT VSS vpark vref_sa pcb wen sae dq13 Q13 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol14 VINT VSS vpark vref_sa pcb wen sae dq14 Q14 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column
xcol15 VINT VSS vpark vref_sa pcb wen sae dq15 Q15 done
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 gc_column

* Sense reference, replica write level and write bitline park level
xref VINT VSS VREF ren vref_sa vw sa_ref
xpark VINT VSS wen vpark wbl_park

* Word line wires across 16 columns of about 5 um
cwwl0 wwl0 VSS 15f $ wire estimate
cwwl1 wwl1 VSS 15f $ wire estimate
cwwl2 wwl2 VSS 15f $ wire estimate
cwwl3 wwl3 VSS 15f $ wire estimate
cwwl4 wwl4 VSS 15f $ wire estimate
cwwl5 wwl5 VSS 15f $ wire estimate
cwwl6 wwl6 VSS 15f $ wire estimate
cwwl7 wwl7 VSS 15f $ wire estimate
cwwl8 wwl8 VSS 15f $ wire estimate
cwwl9 wwl9 VSS 15f $ wire estimate
cwwl10 wwl10 VSS 15f $ wire estimate
cwwl11 wwl11 VSS 15f $ wire estimate
cwwl12 wwl12 VSS 15f $ wire estimate
cwwl13 wwl13 VSS 15f $ wire estimate
cwwl14 wwl14 VSS 15f $ wire estimate
cwwl15 wwl15 VSS 15f $ wire estimate
crwl0 rwl0 VSS 15f $ wire estimate
crwl1 rwl1 VSS 15f $ wire estimate
crwl2 rwl2 VSS 15f $ wire estimate
crwl3 rwl3 VSS 15f $ wire estimate
crwl4 rwl4 VSS 15f $ wire estimate
crwl5 rwl5 VSS 15f $ wire estimate
crwl6 rwl6 VSS 15f $ wire estimate
crwl7 rwl7 VSS 15f $ wire estimate
crwl8 rwl8 VSS 15f $ wire estimate
crwl9 rwl9 VSS 15f $ wire estimate
crwl10 rwl10 VSS 15f $ wire estimate
crwl11 rwl11 VSS 15f $ wire estimate
crwl12 rwl12 VSS 15f $ wire estimate
crwl13 rwl13 VSS 15f $ wire estimate
crwl14 rwl14 VSS 15f $ wire estimate
crwl15 rwl15 VSS 15f $ wire estimate

* Strobe wires along the 16 columns
cpcb pcb VSS 20f $ wire estimate
cwen wen VSS 20f $ wire estimate
csae sae VSS 20f $ wire estimate
cdone done VSS 20f $ wire estimate
cvref vref_sa VSS 20f $ wire estimate
cvpark vpark VSS 20f $ wire estimate
cren ren VSS 5f $ wire estimate
cvw vw VSS 5f $ wire estimate

* Phase wires along the 16 drivers, about 70 um
cwph wph VSS 12f $ wire estimate
crph rph VSS 12f $ wire estimate

* Data wires from the registers to the columns
cdq0 dq0 VSS 10f $ wire estimate
cdq1 dq1 VSS 10f $ wire estimate
cdq2 dq2 VSS 10f $ wire estimate
cdq3 dq3 VSS 10f $ wire estimate
cdq4 dq4 VSS 10f $ wire estimate
cdq5 dq5 VSS 10f $ wire estimate
cdq6 dq6 VSS 10f $ wire estimate
cdq7 dq7 VSS 10f $ wire estimate
cdq8 dq8 VSS 10f $ wire estimate
cdq9 dq9 VSS 10f $ wire estimate
cdq10 dq10 VSS 10f $ wire estimate
cdq11 dq11 VSS 10f $ wire estimate
cdq12 dq12 VSS 10f $ wire estimate
cdq13 dq13 VSS 10f $ wire estimate
cdq14 dq14 VSS 10f $ wire estimate
cdq15 dq15 VSS 10f $ wire estimate

.ends edram_core
