* ==============================================================================
* phases.spice : clock phases and switch controls from kit cells
* ==============================================================================
* Typed out by scripts/write_phases.py; change the script, not this file.

.subckt phases clk1 clk2 track rst hi lo a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz tie hold equalize preset strobe select phase1 phase2 vddd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Xrst_inverter      rst_n rst vddd vss                                             sg13g2_inv_1          $ flop resets, preset
Xtrack_inverter    track_n track vddd vss                                         sg13g2_inv_1          $ track latch data

* ------------------------------------------------------------------------------
* Main and early phases
* ------------------------------------------------------------------------------
* Each main phase follows its clock's drawn delay, is gated by the other phase's net itself and
* leaves the block as phase1 or phase2, so the gap holds at every load of both. The delay holds
* each main phase about 3 ns past its clock, which sets the strobe width, and its rising edge
* starts the phase about 1 ns after the clock: the gap is the clocks' 4 ns less the hold plus that
* rising edge. A bank closes the loop and drives its DAC only while both its main phase and the
* delayed copy are high, so the equalizer is open before the loop closes.
Xclk1_delay        clk1_slow clk1 vddd vss                                        delay                 $ drawn, falls about 2.5 ns late
Xclk1_settle       clk1_late clk1_slow vddd vss                                   sg13g2_buf_2          $ sharp edges ahead of the main gate
Xmain1_gate        main1 main2 clk1_late vddd vss                                 sg13g2_nor2b_2        $ cross-coupled pair
Xmain1_delay       main1_late main1 vddd vss                                      delay                 $ rises after the equalizer opens
Xearly1_gate       early1 clk1 main1 vddd vss                                     sg13g2_and2_1         $ two gate inputs
Xclk2_delay        clk2_slow clk2 vddd vss                                        delay                 $ drawn, falls about 2.5 ns late
Xclk2_settle       clk2_late clk2_slow vddd vss                                   sg13g2_buf_2          $ sharp edges ahead of the main gate
Xmain2_gate        main2 main1 clk2_late vddd vss                                 sg13g2_nor2b_2        $ cross-coupled pair
Xmain2_delay       main2_late main2 vddd vss                                      delay                 $ rises after the equalizer opens
Xearly2_gate       early2 clk2 main2 vddd vss                                     sg13g2_and2_1         $ two gate inputs
Xphase1_driver     phase1 main1 vddd vss                                          sg13g2_buf_2          $ amplifier switches
Xmain2_inverter    main2_n main2 vddd vss                                         sg13g2_inv_1          $ three loads
Xphase2_driver     phase2 main2_n vddd vss                                        sg13g2_inv_2          $ amplifier switches

* ------------------------------------------------------------------------------
* Hold and track
* ------------------------------------------------------------------------------
* The hold flops take rst_n as data because the kit tie cell's floating nodes stop the operating
* point at slow_cold, and release hold at the second phase1 edge after rst. The track latches form
* a two-phase pipeline: track1 follows track while phase1 is high and holds it through phase2, the
* only phase that reads it, and track2 copies track1 while phase2 is high and holds it through
* phase1. They stay reset until the first phase1 edge after rst, where flops clocked by phase1
* would first load, and both read tracking while reset.
Xrelease_first     release1 main1 rst_n rst_n vddd vss                            sg13g2_dfrbpq_1       $ second flop, track latch resets
Xrelease_second    release2 main1 release1 rst_n vddd vss                         sg13g2_dfrbpq_1       $ single load
Xhold_driver       hold release2 vddd vss                                         sg13g2_inv_2          $ two switches, tie gate
Xtrack1_latch      track1_n track_n main1 release1 vddd vss                       sg13g2_dlhrq_1        $ open in main1
Xtrack1_inverter   track1 track1_n vddd vss                                       sg13g2_inv_1          $ two gate inputs
Xtrack2_latch      track2_n track1_n main2 release1 vddd vss                      sg13g2_dlhrq_1        $ open in main2
Xselect_driver     select track2_n vddd vss                                       sg13g2_inv_2          $ selector, also track2

* ------------------------------------------------------------------------------
* Decision latches
* ------------------------------------------------------------------------------
* One latch pair serves both banks. It is open only while neither bank amplifies, so it takes hi
* and lo after the strobe that ends each main phase, closes once the next bank closes its loop,
* and holds the decision while the comparators strobe again at the end of that phase. A DAC select
* falls with its bank's amplify gate, before the latches open. The latches are open at the
* operating point, so they need no reset.
Xdecision_gate     decision_open a_amplify b_amplify vddd vss                     sg13g2_nor2_1         $ both latch gates
Xhigh_latch        high hi decision_open vddd vss                                 sg13g2_dlhq_1         $ three gate inputs
Xlow_latch         low lo decision_open vddd vss                                  sg13g2_dlhq_1         $ three gate inputs
Xhigh_inverter     high_n high vddd vss                                           sg13g2_inv_1          $ two DAC gates
Xlow_inverter      low_n low vddd vss                                             sg13g2_inv_1          $ two DAC gates

* ------------------------------------------------------------------------------
* Bank A
* ------------------------------------------------------------------------------
Xa_track_gate      a_track_n main1 select main2 track1 vddd vss                   sg13g2_a22oi_1        $ driver and tie gate
Xa_track_driver    a_track a_track_n vddd vss                                     sg13g2_inv_2          $ four switches
Xa_topvcm_gate     a_topvcm_n early2 track1 early1 vddd vss                       sg13g2_a21oi_1        $ single load
Xa_topvcm_driver   a_topvcm a_topvcm_n vddd vss                                   sg13g2_inv_2          $ two switches, strobe gate
Xa_sample_gate     a_sample_n main1 track2_n vddd vss                             sg13g2_nand2_1        $ three loads
Xa_sample_driver   a_sample a_sample_n vddd vss                                   sg13g2_inv_2          $ two switches
Xa_amplify_term    a_amplify_term_n main2 track1_n vddd vss                       sg13g2_nand2_1        $ single load
Xa_feedback_gate   a_feedback a_sample_n a_amplify_term_n vddd vss                sg13g2_nand2_2        $ two switches
Xa_amplify_gate    a_amplify_n main2 main2_late track1_n vddd vss                 sg13g2_nand3_1        $ driver and DAC gates
Xa_amplify_driver  a_amplify a_amplify_n vddd vss                                 sg13g2_inv_2          $ two switches, two gates
Xa_dacp_gate       a_dacp a_amplify_n high_n vddd vss                             sg13g2_nor2_2         $ two switches
Xa_dacn_gate       a_dacn a_amplify_n low vddd vss                                sg13g2_nor2_2         $ two switches
Xa_dacz_gate       a_dacz a_amplify_n high low_n vddd vss                         sg13g2_nor3_2         $ two switches

* ------------------------------------------------------------------------------
* Bank B
* ------------------------------------------------------------------------------
Xb_topvcm_gate     b_topvcm_n early1 select early2 vddd vss                       sg13g2_a21oi_1        $ single load
Xb_topvcm_driver   b_topvcm b_topvcm_n vddd vss                                   sg13g2_inv_2          $ two switches, strobe gate
Xb_sample_driver   b_sample main2_n vddd vss                                      sg13g2_inv_2          $ two switches
Xb_feedback_gate   b_feedback main2_n a_sample_n vddd vss                         sg13g2_nand2_2        $ two switches
Xb_amplify_gate    b_amplify_n main1 main1_late track2_n vddd vss                 sg13g2_nand3_1        $ driver and DAC gates
Xb_amplify_driver  b_amplify b_amplify_n vddd vss                                 sg13g2_inv_2          $ two switches, two gates
Xb_dacp_gate       b_dacp b_amplify_n high_n vddd vss                             sg13g2_nor2_2         $ two switches
Xb_dacn_gate       b_dacn b_amplify_n low vddd vss                                sg13g2_nor2_2         $ two switches
Xb_dacz_gate       b_dacz b_amplify_n high low_n vddd vss                         sg13g2_nor3_2         $ two switches

* ------------------------------------------------------------------------------
* Control and strobe
* ------------------------------------------------------------------------------
* The equalizer shorts the amplifier inputs between the main phases, while neither bank closes the
* loop, and closes only once both amplify gates are low. Without it the floating inputs took up 2
* to 6 mV of charge injection and drift in the gap, which the next bank carried into its residue.
* Each strobe term waits for the sampling bank's top-plate control to fall after its clock, and is
* low from the clock's rise, so the strobe never pulses while a main phase rises. One short delay
* cell keeps the strobe's rise behind the bank's local inverters that open the top-plate PMOS
* devices, and the strobe falls with its main phase.
Xtie_gate          tie a_track_n hold vddd vss                                    sg13g2_nor2_2         $ two switches
Xequalize_gate     equalize main1 main2 a_amplify b_amplify vddd vss              sg13g2_nor4_2         $ one switch
Xpreset_driver     preset rst_n vddd vss                                          sg13g2_inv_2          $ ten amplifier switches
Xstrobe1_ready     strobe1_ready clk1 a_topvcm vddd vss                           sg13g2_nor2_1         $ single load
Xstrobe2_ready     strobe2_ready clk2 b_topvcm vddd vss                           sg13g2_nor2_1         $ single load
Xstrobe_gate       strobe_raw_n main1 strobe1_ready main2 strobe2_ready vddd vss  sg13g2_a22oi_1        $ delay and driver
Xstrobe_delay      strobe_late_n strobe_raw_n vddd vss                            sg13g2_dlygate4sd1_1  $ behind the top-plate inverters
Xstrobe_driver     strobe strobe_raw_n strobe_late_n vddd vss                     sg13g2_nor2_2         $ two comparator clocks

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCmain1_late       main1_late vss                                                 cparasitic c=2f       $ fanout route
XCmain2_late       main2_late vss                                                 cparasitic c=2f       $ fanout route
XCearly1           early1 vss                                                     cparasitic c=2f       $ fanout route
XCearly2           early2 vss                                                     cparasitic c=2f       $ fanout route
XCtrack1           track1 vss                                                     cparasitic c=2f       $ fanout route
XCtrack1_n         track1_n vss                                                   cparasitic c=2f       $ fanout route
XCtrack2_n         track2_n vss                                                   cparasitic c=2f       $ fanout route
XCrelease1         release1 vss                                                   cparasitic c=2f       $ fanout route
XCrst_n            rst_n vss                                                      cparasitic c=2f       $ fanout route
XChigh             high vss                                                       cparasitic c=2f       $ fanout route
XChigh_n           high_n vss                                                     cparasitic c=2f       $ fanout route
XClow              low vss                                                        cparasitic c=2f       $ fanout route
XClow_n            low_n vss                                                      cparasitic c=2f       $ fanout route
XCdecision_open    decision_open vss                                              cparasitic c=2f       $ fanout route
XCa_sample_n       a_sample_n vss                                                 cparasitic c=2f       $ fanout route
XCa_amplify_n      a_amplify_n vss                                                cparasitic c=2f       $ fanout route
XCb_amplify_n      b_amplify_n vss                                                cparasitic c=2f       $ fanout route
XCmain1            main1 vss                                                      cparasitic c=2f       $ fanout route
XCmain2            main2 vss                                                      cparasitic c=2f       $ fanout route
XCmain2_n          main2_n vss                                                    cparasitic c=2f       $ fanout route
XCa_track_n        a_track_n vss                                                  cparasitic c=2f       $ fanout route
XCstrobe_raw_n     strobe_raw_n vss                                               cparasitic c=2f       $ fanout route
XCa_track          a_track vss                                                    cparasitic c=5f       $ output route
XCa_topvcm         a_topvcm vss                                                   cparasitic c=5f       $ output route
XCa_sample         a_sample vss                                                   cparasitic c=5f       $ output route
XCa_feedback       a_feedback vss                                                 cparasitic c=5f       $ output route
XCa_amplify        a_amplify vss                                                  cparasitic c=5f       $ output route
XCa_dacp           a_dacp vss                                                     cparasitic c=5f       $ output route
XCa_dacn           a_dacn vss                                                     cparasitic c=5f       $ output route
XCa_dacz           a_dacz vss                                                     cparasitic c=5f       $ output route
XCb_topvcm         b_topvcm vss                                                   cparasitic c=5f       $ output route
XCb_sample         b_sample vss                                                   cparasitic c=5f       $ output route
XCb_feedback       b_feedback vss                                                 cparasitic c=5f       $ output route
XCb_amplify        b_amplify vss                                                  cparasitic c=5f       $ output route
XCb_dacp           b_dacp vss                                                     cparasitic c=5f       $ output route
XCb_dacn           b_dacn vss                                                     cparasitic c=5f       $ output route
XCb_dacz           b_dacz vss                                                     cparasitic c=5f       $ output route
XCtie              tie vss                                                        cparasitic c=5f       $ output route
XChold             hold vss                                                       cparasitic c=5f       $ output route
XCequalize         equalize vss                                                   cparasitic c=5f       $ output route
XCpreset           preset vss                                                     cparasitic c=5f       $ output route
XCstrobe           strobe vss                                                     cparasitic c=5f       $ output route
XCselect           select vss                                                     cparasitic c=5f       $ output route
XCphase1           phase1 vss                                                     cparasitic c=5f       $ output route
XCphase2           phase2 vss                                                     cparasitic c=5f       $ output route

.ends phases
