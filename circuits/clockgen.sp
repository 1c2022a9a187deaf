* atrimscfilter clock generator
* Kit standard cells at transistor level (sg13g2_stdcell) and MIM delay capacitors.

.subckt clockgen clk rst_n sa san sae saen sb sbn sbe sben ma man mb mbn frame vdd vss

* slot divider
* Q is low in reset, so the first rising edge after reset release starts slot A
xdiv qa qb clk qb rst_n vdd vss sg13g2_dfrbp_1

* non-overlapping early phases
* each NOR waits for the other phase's long delay tap, 2 ns or more at fast
xnora ea_i qb db_long vdd vss sg13g2_nor2_1
xnorb eb_i qa da_long vdd vss sg13g2_nor2_1

* delay taps
* An inverter slewing into a MIM capacitor gives the delay in two stages where a chain of kit delay
* cells needs ten, and each fast stage costs the whole-circuit transient about ten time steps.
xda1 da1n ea_i vdd vss sg13g2_inv_1
xcda1 da1n vss cap_cmim w=17u l=17u                 $ 0.43 pF: short tap, 1 ns or more ahead at ff and -40 C
xda2 da_short da1n vdd vss sg13g2_inv_1
xda3 da3n da_short vdd vss sg13g2_inv_1
xcda3 da3n vss cap_cmim w=28u l=28u                 $ 1.2 pF: long tap, 2 ns or more of gap at fast
xda4 da_long da3n vdd vss sg13g2_inv_1
xdb1 db1n eb_i vdd vss sg13g2_inv_1
xcdb1 db1n vss cap_cmim w=17u l=17u                 $ as xcda1
xdb2 db_short db1n vdd vss sg13g2_inv_1
xdb3 db3n db_short vdd vss sg13g2_inv_1
xcdb3 db3n vss cap_cmim w=28u l=28u                 $ as xcda3
xdb4 db_long db3n vdd vss sg13g2_inv_1

* late phases
* a late phase is the early one stretched to the short tap, so the early one opens first
xora la_i ea_i da_short vdd vss sg13g2_or2_1
xorb lb_i eb_i db_short vdd vss sg13g2_or2_1

* output multiplexer phases
* second half of each slot, while clk is low
xma mx_a clk la_i vdd vss sg13g2_nor2b_1
xmb mx_b clk lb_i vdd vss sg13g2_nor2b_1

* drivers
xsa sa la_i vdd vss sg13g2_buf_4
xsan san la_i vdd vss sg13g2_inv_4
xsae sae ea_i vdd vss sg13g2_buf_4
xsaen saen ea_i vdd vss sg13g2_inv_4
xsb sb lb_i vdd vss sg13g2_buf_4
xsbn sbn lb_i vdd vss sg13g2_inv_4
xsbe sbe eb_i vdd vss sg13g2_buf_4
xsben sben eb_i vdd vss sg13g2_inv_4
xmad ma mx_a vdd vss sg13g2_buf_2
xmand man mx_a vdd vss sg13g2_inv_2
xmbd mb mx_b vdd vss sg13g2_buf_2
xmbnd mbn mx_b vdd vss sg13g2_inv_2
xframe frame qb vdd vss sg13g2_buf_2
.ends clockgen
