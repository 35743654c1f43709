* ==============================================================================
* phases.spice : clock phases and switch controls from kit cells
* ==============================================================================
* Typed out by scripts/write_phases.py; change the script, not this file.

.subckt phases clk1 clk2 track rst hi lo a_track a_topvcm a_sample a_feedback a_amplify a_dacp a_dacn a_dacz b_topvcm b_sample b_feedback b_amplify b_dacp b_dacn b_dacz tie hold equalize preset strobe select phase1 phase2 vddd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Xrst_inverter       rst_n rst vddd vss                                     sg13g2_inv_1          $ nine register pins
Xtrack_gate         track_next_n track rst vddd vss                        sg13g2_nor2_1         $ two register inputs

* ------------------------------------------------------------------------------
* Clock delay
* ------------------------------------------------------------------------------
* Seven delay cells hold each main phase about 3 ns past its clock, which sets the strobe width.
Xclk1_delay1        clk1_tap1 clk1 vddd vss                                sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay2        clk1_tap2 clk1_tap1 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay3        clk1_tap3 clk1_tap2 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay4        clk1_tap4 clk1_tap3 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay5        clk1_tap5 clk1_tap4 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay6        clk1_tap6 clk1_tap5 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk1_delay7        clk1_late clk1_tap6 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay1        clk2_tap1 clk2 vddd vss                                sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay2        clk2_tap2 clk2_tap1 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay3        clk2_tap3 clk2_tap2 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay4        clk2_tap4 clk2_tap3 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay5        clk2_tap5 clk2_tap4 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay6        clk2_tap6 clk2_tap5 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell
Xclk2_delay7        clk2_late clk2_tap6 vddd vss                           sg13g2_dlygate4sd3_1  $ longest kit delay cell

* ------------------------------------------------------------------------------
* Main and early phases
* ------------------------------------------------------------------------------
* Each main phase is gated by the other's buffered net, so the gap holds at every load of main1
* and main2. A bank closes the loop and drives its DAC only while both its main phase and the
* delayed copy are high, so the equalizer is open before the loop closes and the decision
* registers have settled.
Xclk1_stretch       clk1_wide_n clk1 clk1_late vddd vss                    sg13g2_nor2_1         $ single load
Xmain1_gate         main1_raw clk1_wide_n main2 vddd vss                   sg13g2_nor2_1         $ cross-coupled pair
Xmain1_buffer       main1 main1_raw vddd vss                               sg13g2_buf_4          $ seventeen gate inputs
Xearly1_gate        early1 clk1 main1 vddd vss                             sg13g2_and2_2         $ three gate inputs
Xearly1_delay       early1_late early1 vddd vss                            sg13g2_dlygate4sd1_1  $ strobe after top-plate inverters
Xearly1_done        early1_done clk1 early1_late vddd vss                  sg13g2_nor2_1         $ single load
Xmain1_delay        main1_late main1 vddd vss                              sg13g2_dlygate4sd3_1  $ longer than clock to output
Xclk2_stretch       clk2_wide_n clk2 clk2_late vddd vss                    sg13g2_nor2_1         $ single load
Xmain2_gate         main2_raw clk2_wide_n main1 vddd vss                   sg13g2_nor2_1         $ cross-coupled pair
Xmain2_buffer       main2 main2_raw vddd vss                               sg13g2_buf_4          $ fifteen gate inputs
Xearly2_gate        early2 clk2 main2 vddd vss                             sg13g2_and2_2         $ three gate inputs
Xearly2_delay       early2_late early2 vddd vss                            sg13g2_dlygate4sd1_1  $ strobe after top-plate inverters
Xearly2_done        early2_done clk2 early2_late vddd vss                  sg13g2_nor2_1         $ single load
Xmain2_delay        main2_late main2 vddd vss                              sg13g2_dlygate4sd3_1  $ longer than clock to output

* ------------------------------------------------------------------------------
* Registers
* ------------------------------------------------------------------------------
* The track registers store the complement of track, so reset sets both to tracking. The first
* hold register takes rst_n as data because the kit tie cell's floating nodes stop the operating
* point at slow_cold.
Xtrack1_register    track1_n track1 main1 track_next_n rst_n vddd vss      sg13g2_dfrbp_1        $ both polarities used
Xtrack2_register    track2_n track2 main2 track_next_n rst_n vddd vss      sg13g2_dfrbp_1        $ both polarities used
Xhold_first         release1 main1 rst_n rst_n vddd vss                    sg13g2_dfrbpq_1       $ single load
Xhold_second        release2 hold_raw main1 release1 rst_n vddd vss        sg13g2_dfrbp_1        $ both polarities used

* ------------------------------------------------------------------------------
* Decision registers
* ------------------------------------------------------------------------------
* Each bank loads hi and lo as its amplify phase starts and keeps them until the phase ends, so
* the DAC switches open with the main phase, after the sampling bank's top plates, and a decision
* that changes at the strobe never reaches a bank that still closes the loop. Releasing the DAC
* with the early phase kicked the summing node at the very edge where the other bank samples.
Xa_high_register    a_high a_high_n main2 hi rst_n vddd vss                sg13g2_dfrbp_1        $ both polarities used
Xa_low_register     a_low main2 lo rst_n vddd vss                          sg13g2_dfrbpq_1       $ two DAC gates
Xb_high_register    b_high b_high_n main1 hi rst_n vddd vss                sg13g2_dfrbp_1        $ both polarities used
Xb_low_register     b_low main1 lo rst_n vddd vss                          sg13g2_dfrbpq_1       $ two DAC gates

* ------------------------------------------------------------------------------
* Bank A
* ------------------------------------------------------------------------------
Xa_track_gate       a_track_n main1 track2 main2 track1 vddd vss           sg13g2_a22oi_1        $ driver and tie gate
Xa_track_driver     a_track a_track_n vddd vss                             sg13g2_inv_2          $ eight switches
Xa_topvcm_gate      a_topvcm_n early2 track1 early1 vddd vss               sg13g2_a21oi_1        $ single load
Xa_topvcm_driver    a_topvcm a_topvcm_n vddd vss                           sg13g2_inv_2          $ eight switches
Xa_sample_gate      a_sample_n main1 track2_n vddd vss                     sg13g2_nand2_1        $ single load
Xa_sample_driver    a_sample a_sample_n vddd vss                           sg13g2_inv_2          $ eight switches
Xa_feedback_gate    a_feedback_n main1 track2_n main2 track1_n vddd vss    sg13g2_a22oi_1        $ single load
Xa_feedback_driver  a_feedback a_feedback_n vddd vss                       sg13g2_inv_2          $ eight switches
Xa_amplify_gate     a_amplify_n main2 main2_late track1_n vddd vss         sg13g2_nand3_1        $ single load
Xa_amplify_driver   a_amplify a_amplify_n vddd vss                         sg13g2_inv_2          $ eight switches
Xa_dac_gate         a_dac_enable main2 main2_late track1_n vddd vss        sg13g2_and3_1         $ three gate inputs
Xa_dacp_gate        a_dacp_n a_dac_enable a_high vddd vss                  sg13g2_nand2_1        $ single load
Xa_dacp_driver      a_dacp a_dacp_n vddd vss                               sg13g2_inv_1          $ four switches
Xa_dacn_gate        a_dacn_n a_low a_dac_enable vddd vss                   sg13g2_nand2b_1       $ single load
Xa_dacn_driver      a_dacn a_dacn_n vddd vss                               sg13g2_inv_1          $ four switches
Xa_dacz_gate        a_dacz_n a_dac_enable a_low a_high_n vddd vss          sg13g2_nand3_1        $ single load
Xa_dacz_driver      a_dacz a_dacz_n vddd vss                               sg13g2_inv_1          $ four switches

* ------------------------------------------------------------------------------
* Bank B
* ------------------------------------------------------------------------------
Xb_topvcm_gate      b_topvcm_n early1 track2 early2 vddd vss               sg13g2_a21oi_1        $ single load
Xb_topvcm_driver    b_topvcm b_topvcm_n vddd vss                           sg13g2_inv_2          $ eight switches
Xb_sample_driver    b_sample main2 vddd vss                                sg13g2_buf_2          $ eight switches
Xb_feedback_gate    b_feedback_n main1 track2_n main2 vddd vss             sg13g2_a21oi_1        $ single load
Xb_feedback_driver  b_feedback b_feedback_n vddd vss                       sg13g2_inv_2          $ eight switches
Xb_amplify_gate     b_amplify_n main1 main1_late track2_n vddd vss         sg13g2_nand3_1        $ single load
Xb_amplify_driver   b_amplify b_amplify_n vddd vss                         sg13g2_inv_2          $ eight switches
Xb_dac_gate         b_dac_enable main1 main1_late track2_n vddd vss        sg13g2_and3_1         $ three gate inputs
Xb_dacp_gate        b_dacp_n b_dac_enable b_high vddd vss                  sg13g2_nand2_1        $ single load
Xb_dacp_driver      b_dacp b_dacp_n vddd vss                               sg13g2_inv_1          $ four switches
Xb_dacn_gate        b_dacn_n b_low b_dac_enable vddd vss                   sg13g2_nand2b_1       $ single load
Xb_dacn_driver      b_dacn b_dacn_n vddd vss                               sg13g2_inv_1          $ four switches
Xb_dacz_gate        b_dacz_n b_dac_enable b_low b_high_n vddd vss          sg13g2_nand3_1        $ single load
Xb_dacz_driver      b_dacz b_dacz_n vddd vss                               sg13g2_inv_1          $ four switches

* ------------------------------------------------------------------------------
* Control and strobe
* ------------------------------------------------------------------------------
* The equalizer shorts the amplifier inputs between the main phases, while neither bank closes the
* loop. Without it the floating inputs took up 2 to 6 mV of charge injection and drift in the gap,
* which the next bank carried into its residue. The strobe terms use early_done, low from the
* clock's rise until the early phase falls. A main phase alone would let the strobe pulse while
* its early phase rises. One short delay cell keeps the strobe behind the local inverters that
* open the top-plate PMOS devices.
Xtie_gate           tie_raw a_track_n hold_raw vddd vss                    sg13g2_nor2_1         $ single load
Xtie_driver         tie tie_raw vddd vss                                   sg13g2_buf_2          $ eight switches
Xhold_driver        hold hold_raw vddd vss                                 sg13g2_buf_2          $ eight switches
Xequalize_gate      equalize main1 main2 vddd vss                          sg13g2_nor2_2         $ one switch, no buffer delay
Xpreset_driver      preset rst vddd vss                                    sg13g2_buf_2          $ eight switches
Xstrobe_gate        strobe_n main1 early1_done main2 early2_done vddd vss  sg13g2_a22oi_1        $ single load
Xstrobe_driver      strobe strobe_n vddd vss                               sg13g2_inv_4          $ two comparator clocks
Xselect_driver      select track2 vddd vss                                 sg13g2_buf_2          $ selector switches
Xphase1_driver      phase1 main1 vddd vss                                  sg13g2_buf_2          $ eight switches
Xphase2_driver      phase2 main2 vddd vss                                  sg13g2_buf_2          $ eight switches

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCmain1             main1 vss                                              cparasitic c=2f       $ fanout route
XCmain2             main2 vss                                              cparasitic c=2f       $ fanout route
XCmain1_late        main1_late vss                                         cparasitic c=2f       $ fanout route
XCmain2_late        main2_late vss                                         cparasitic c=2f       $ fanout route
XCearly1            early1 vss                                             cparasitic c=2f       $ fanout route
XCearly2            early2 vss                                             cparasitic c=2f       $ fanout route
XCtrack1            track1 vss                                             cparasitic c=2f       $ fanout route
XCtrack1_n          track1_n vss                                           cparasitic c=2f       $ fanout route
XCtrack2            track2 vss                                             cparasitic c=2f       $ fanout route
XCtrack2_n          track2_n vss                                           cparasitic c=2f       $ fanout route
XCrst_n             rst_n vss                                              cparasitic c=2f       $ fanout route
XCa_high            a_high vss                                             cparasitic c=2f       $ fanout route
XCa_high_n          a_high_n vss                                           cparasitic c=2f       $ fanout route
XCa_low             a_low vss                                              cparasitic c=2f       $ fanout route
XCb_high            b_high vss                                             cparasitic c=2f       $ fanout route
XCb_high_n          b_high_n vss                                           cparasitic c=2f       $ fanout route
XCb_low             b_low vss                                              cparasitic c=2f       $ fanout route
XCa_dac_enable      a_dac_enable vss                                       cparasitic c=2f       $ fanout route
XCb_dac_enable      b_dac_enable vss                                       cparasitic c=2f       $ fanout route
XCa_track           a_track vss                                            cparasitic c=5f       $ output route
XCa_topvcm          a_topvcm vss                                           cparasitic c=5f       $ output route
XCa_sample          a_sample vss                                           cparasitic c=5f       $ output route
XCa_feedback        a_feedback vss                                         cparasitic c=5f       $ output route
XCa_amplify         a_amplify vss                                          cparasitic c=5f       $ output route
XCa_dacp            a_dacp vss                                             cparasitic c=5f       $ output route
XCa_dacn            a_dacn vss                                             cparasitic c=5f       $ output route
XCa_dacz            a_dacz vss                                             cparasitic c=5f       $ output route
XCb_topvcm          b_topvcm vss                                           cparasitic c=5f       $ output route
XCb_sample          b_sample vss                                           cparasitic c=5f       $ output route
XCb_feedback        b_feedback vss                                         cparasitic c=5f       $ output route
XCb_amplify         b_amplify vss                                          cparasitic c=5f       $ output route
XCb_dacp            b_dacp vss                                             cparasitic c=5f       $ output route
XCb_dacn            b_dacn vss                                             cparasitic c=5f       $ output route
XCb_dacz            b_dacz vss                                             cparasitic c=5f       $ output route
XCtie               tie vss                                                cparasitic c=5f       $ output route
XChold              hold vss                                               cparasitic c=5f       $ output route
XCequalize          equalize vss                                           cparasitic c=5f       $ output route
XCpreset            preset vss                                             cparasitic c=5f       $ output route
XCstrobe            strobe vss                                             cparasitic c=5f       $ output route
XCselect            select vss                                             cparasitic c=5f       $ output route
XCphase1            phase1 vss                                             cparasitic c=5f       $ output route
XCphase2            phase2 vss                                             cparasitic c=5f       $ output route

.ends phases
