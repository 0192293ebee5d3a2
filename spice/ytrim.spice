* ==============================================================================
* ytrim.spice  Always-on held code, code gate and sampler
* ==============================================================================

.subckt ytrim rx_clk ddin_b rx_data
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_load rst_n
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7
+ cal_en track stby pd search ref_clk c0 c1 c2 c3 c4 c5 c6 c7
+ cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5 cal_code6 cal_code7
+ cal_load cal_ref_clk cal_ring_clk cal_track
+ cal_held0 cal_held1 cal_held2 cal_held3 cal_held4 cal_held5 cal_held6 cal_held7
+ cal_rx_data cal_stby cal_pd vddd vddc vss

* Every cell runs on vddd. vddc is only the domain of the cal_* inputs and may
* be cut while cal_en is low, so no cell here is powered from it.

* ------------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------------
* search is cal_en without track. It alone hands the DAC to cal_code and holds
* the ring free-running; in track the DAC stays on the held code.
Xsearch  search  track  cal_en  vddd  vss  sg13g2_nor2b_1

* ------------------------------------------------------------------------------
* Latch strobe
* ------------------------------------------------------------------------------
* cal_load only counts while cal_en is high, so a floating cal_load from a cut
* vddc cannot open the latches.
Xload   load  cal_en  cal_load  trim_load  vddd  vss  sg13g2_a21o_1

* ------------------------------------------------------------------------------
* Held code
* ------------------------------------------------------------------------------
* Load select is trim_in with cal_en low and cal_code with cal_en high, in
* search and in track alike. It is taken from cal_en through a latch that is
* open only while the strobe is low. A cal_en that falls inside a strobe
* closes the latches through the a21o first and moves the select a latch delay
* later, so every bit keeps the code it was loading; ycal's reset clears
* cal_code two flop delays and its reset tree after cal_en. The unselected
* input of mux2_1 is stacked with an off device on both rails, so a floating
* cal_code draws no crowbar current while cal_en is low.
Xselect  select  cal_en  load  rst_n  vddd  vss  sg13g2_dllrq_1

Xsel0   next0  trim_in0  cal_code0  select  vddd  vss  sg13g2_mux2_1
Xsel1   next1  trim_in1  cal_code1  select  vddd  vss  sg13g2_mux2_1
Xsel2   next2  trim_in2  cal_code2  select  vddd  vss  sg13g2_mux2_1
Xsel3   next3  trim_in3  cal_code3  select  vddd  vss  sg13g2_mux2_1
Xsel4   next4  trim_in4  cal_code4  select  vddd  vss  sg13g2_mux2_1
Xsel5   next5  trim_in5  cal_code5  select  vddd  vss  sg13g2_mux2_1
Xsel6   next6  trim_in6  cal_code6  select  vddd  vss  sg13g2_mux2_1
Xsel7   next7  trim_in7  cal_code7  select  vddd  vss  sg13g2_mux2_1

* Latches, not flops, for leakage. rst_n loads the reset code 109 (0x6D). A
* kit latch resets to Q = 0, so the bits that are 1 in 109 (0, 2, 3, 5, 6) store
* their complement and drive trim_out from Q_N.
Xinv0   next0_b  next0  vddd  vss  sg13g2_inv_1
Xinv2   next2_b  next2  vddd  vss  sg13g2_inv_1
Xinv3   next3_b  next3  vddd  vss  sg13g2_inv_1
Xinv5   next5_b  next5  vddd  vss  sg13g2_inv_1
Xinv6   next6_b  next6  vddd  vss  sg13g2_inv_1

Xhold0  held0_b    trim_out0  next0_b  load  rst_n  vddd  vss  sg13g2_dlhr_1
Xhold1  trim_out1             next1    load  rst_n  vddd  vss  sg13g2_dlhrq_1
Xhold2  held2_b    trim_out2  next2_b  load  rst_n  vddd  vss  sg13g2_dlhr_1
Xhold3  held3_b    trim_out3  next3_b  load  rst_n  vddd  vss  sg13g2_dlhr_1
Xhold4  trim_out4             next4    load  rst_n  vddd  vss  sg13g2_dlhrq_1
Xhold5  held5_b    trim_out5  next5_b  load  rst_n  vddd  vss  sg13g2_dlhr_1
Xhold6  held6_b    trim_out6  next6_b  load  rst_n  vddd  vss  sg13g2_dlhr_1
Xhold7  trim_out7             next7    load  rst_n  vddd  vss  sg13g2_dlhrq_1

* ------------------------------------------------------------------------------
* Isolation and DAC code gate
* ------------------------------------------------------------------------------
* cal_code reaches no cell but these and the load select, both mux2_1
Xgate0  c0  trim_out0  cal_code0  search  vddd  vss  sg13g2_mux2_1
Xgate1  c1  trim_out1  cal_code1  search  vddd  vss  sg13g2_mux2_1
Xgate2  c2  trim_out2  cal_code2  search  vddd  vss  sg13g2_mux2_1
Xgate3  c3  trim_out3  cal_code3  search  vddd  vss  sg13g2_mux2_1
Xgate4  c4  trim_out4  cal_code4  search  vddd  vss  sg13g2_mux2_1
Xgate5  c5  trim_out5  cal_code5  search  vddd  vss  sg13g2_mux2_1
Xgate6  c6  trim_out6  cal_code6  search  vddd  vss  sg13g2_mux2_1
Xgate7  c7  trim_out7  cal_code7  search  vddd  vss  sg13g2_mux2_1

* ------------------------------------------------------------------------------
* Levels into ycal
* ------------------------------------------------------------------------------
* Held low while cal_en is low, so that no vddd output drives the vddc domain
* while vddc may be cut. Track starts from the held code, and discards a
* window in which rx_data moved or stby or pd was high.
Xtrack   cal_track    track      cal_en  vddd  vss  sg13g2_and2_1
Xheld0   cal_held0    trim_out0  cal_en  vddd  vss  sg13g2_and2_1
Xheld1   cal_held1    trim_out1  cal_en  vddd  vss  sg13g2_and2_1
Xheld2   cal_held2    trim_out2  cal_en  vddd  vss  sg13g2_and2_1
Xheld3   cal_held3    trim_out3  cal_en  vddd  vss  sg13g2_and2_1
Xheld4   cal_held4    trim_out4  cal_en  vddd  vss  sg13g2_and2_1
Xheld5   cal_held5    trim_out5  cal_en  vddd  vss  sg13g2_and2_1
Xheld6   cal_held6    trim_out6  cal_en  vddd  vss  sg13g2_and2_1
Xheld7   cal_held7    trim_out7  cal_en  vddd  vss  sg13g2_and2_1
Xdata    cal_rx_data  rx_data    cal_en  vddd  vss  sg13g2_and2_1
Xstby    cal_stby     stby       cal_en  vddd  vss  sg13g2_and2_1
Xpd      cal_pd       pd         cal_en  vddd  vss  sg13g2_and2_1

* ------------------------------------------------------------------------------
* Calibration clocks
* ------------------------------------------------------------------------------
* ref_clk meets cal_en in a nand2 first, whose cal_en device is in series with
* ref_clk's NMOS, so a ref_clk floating with vddc cut draws no crowbar current.
* A pulse that cal_en cuts short reaches ycal only while it is held in reset.
Xrefnand   ref_clk_b     ref_clk     cal_en  vddd  vss  sg13g2_nand2_1
Xrefinv    ref_clk_en    ref_clk_b   vddd    vss        sg13g2_inv_1
Xrefgate   cal_ref_clk   ref_clk_en  cal_en  vddd  vss  sg13g2_lgcp_1
Xringgate  cal_ring_clk  rx_clk      cal_en  vddd  vss  sg13g2_lgcp_1

* ------------------------------------------------------------------------------
* Data sampler
* ------------------------------------------------------------------------------
* Q_N restores the polarity of din from ddin_b. rst_n clears the flop, so
* rx_data is high after reset rather than unknown.
Xsample  sample  rx_data  rx_clk  ddin_b  rst_n  vddd  vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
* cal_en and rst_n span every bit
XCen     cal_en  vss  cparasitic  c=10f
XCrst    rst_n   vss  cparasitic  c=10f
XCload   load    vss  cparasitic  c=5f
XCsel    select  vss  cparasitic  c=5f
XCclk    rx_clk  vss  cparasitic  c=3f

.ends ytrim
