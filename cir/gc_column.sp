* Memory column
.subckt gc_column VINT VSS VPARK VREF_SA PCB WEN SAE D Q DONE WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15

* cells
xcell0 wbl rbl WWL0 RWL0 VSS gc_cell
xcell1 wbl rbl WWL1 RWL1 VSS gc_cell
xcell2 wbl rbl WWL2 RWL2 VSS gc_cell
xcell3 wbl rbl WWL3 RWL3 VSS gc_cell
xcell4 wbl rbl WWL4 RWL4 VSS gc_cell
xcell5 wbl rbl WWL5 RWL5 VSS gc_cell
xcell6 wbl rbl WWL6 RWL6 VSS gc_cell
xcell7 wbl rbl WWL7 RWL7 VSS gc_cell
xcell8 wbl rbl WWL8 RWL8 VSS gc_cell
xcell9 wbl rbl WWL9 RWL9 VSS gc_cell
xcell10 wbl rbl WWL10 RWL10 VSS gc_cell
xcell11 wbl rbl WWL11 RWL11 VSS gc_cell
xcell12 wbl rbl WWL12 RWL12 VSS gc_cell
xcell13 wbl rbl WWL13 RWL13 VSS gc_cell
xcell14 wbl rbl WWL14 RWL14 VSS gc_cell
xcell15 wbl rbl WWL15 RWL15 VSS gc_cell

* periphery
xpre VINT PCB rbl rbl_precharge
xwd VINT VSS VPARK WEN D wbl write_driver
xsa VINT VSS PCB SAE rbl VREF_SA Q DONE sense_amp
.ends gc_column
