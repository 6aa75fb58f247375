.subckt khumbu_hold gear enq vdd vcas islow vss slow vbd
* POWER-UP HOLDS
* Two states that the other blocks reach only once the supplies have stood
* for a while are held here from power-up. The cell is instanced last in the
* amplifier, so its devices take their mismatch draws after every other
* block's, whose samples stay those of the mismatch record.

* SUPPLY HOLD OF THE GEAR
* The loop's slow gear cannot follow a supply that is still rising: its rail
* follows vdd, and its reference vref follows vcas. So the gear timer's shift
* is passed on only once both have stopped rising. A rising supply couples the
* hold node up faster than a few-nA sink can pull it down; once both are still,
* the sink discharges it in 0.2-0.8 ms and the gear may shift. vcas rather
* than vdd_pa, because it ends near vdd; even so, at 1.62 V the node peaks at
* 2.04-2.06 V, 0.42-0.44 V over vdd, while vcas rests 0.15 V high before
* enable, over the 1.8 V devices' rating (listed in signoff/pending).
* An en edge with the supplies up leaves the node at vss, so it adds nothing
* to settling from en.
xcv vdd hold sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                    ; 1 pF, 18 nA on a 100 us ramp of vdd
xrc vcas hc vss sky130_fd_pr__res_high_po w=0.35 l=95                                                ; 100 kohm, so the branch never loads vcas below 100 kohm, at RF either
xcc hc hold sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                                     ; 3 pF, so that vcas alone lifts it past the trip when vdd_pa comes late
xsk hold islow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; one unit of the slow stage's two-unit diode, half of islow's 11-15 nA
xih hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1                                                 ; smallest kit logic, squares the slow discharge
xan gear holdb vss vss vdd vdd slow sky130_fd_sc_hd__and2_1                                          ; slow only with the timer run out and the hold released

* REST LEVEL OF THE DRIVER GATE LINE
* While disabled the bias cell leaves vbd to its diode, which no current
* reaches but leakage. After a power-up the line then starts from vss, the
* driver conducts late while the preset lifts the rail, and the rail and the
* vdd_pa current overshoot. A long PMOS, on only while enq is low, holds the
* line at 0.44-0.53 V, near the diode's threshold, as an en edge with the
* supplies up finds it (0.67-0.75 V once enabled).
xrb vbd enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        ; 0.3-1.2 uA, like the enable cell's detect
.ends
