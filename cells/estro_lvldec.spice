* ------------------------------------------------------------------------------
* estro_lvldec.spice  LVL to one-hot bypass select
* ------------------------------------------------------------------------------

.subckt estro_lvldec VCORE VSS LVL0 LVL1 LVL2 SEL1 SEL2 SEL3 SEL4

* codes 0 and 5 to 7 select none
Xsel1 LVL2 LVL1 LVL0 VSS VSS VCORE VCORE SEL1 sky130_fd_sc_hd__nor3b_1
Xsel2 LVL2 LVL0 LVL1 VSS VSS VCORE VCORE SEL2 sky130_fd_sc_hd__nor3b_1
Xsel3 LVL2 LVL1 LVL0 VSS VSS VCORE VCORE SEL3 sky130_fd_sc_hd__and3b_1
Xsel4 LVL1 LVL0 LVL2 VSS VSS VCORE VCORE SEL4 sky130_fd_sc_hd__nor3b_1

.ends estro_lvldec
