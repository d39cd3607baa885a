.subckt dpfd ref fb clr up upb dn dnb vdd vss

* inverted inputs for the falling-edge detector, clear
xmrefn refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives two flop clock gates
xmrefp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ p/n ratio for equal edges
xmfbn fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as the reference inverter
xmfbp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the reference inverter
xmclrn clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmclrp clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* rising-edge detector

* ru flop, d tied high
xmru1 ru_s1 rr_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while reset is low
xmru2 ru_a ref ru_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while the clock is low
xmru3 ru_a rr_rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears a fast, sets the reset pulse edge
xmru4 ru_b ru_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, so b is restored in the same time after a short or a long pulse
xmru5 ru_b ref ru_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock edge discharges b
xmru6 ru_s2 ru_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the clock device
xmruai1 ru_an ru_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmruai2 ru_an ru_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmruak1 ru_a ru_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, 3 um long so the two series arming pmos win at ss, -40 c
xmruak2 ru_a ru_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmrubi1 ru_bn ru_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrubi2 ru_bn ru_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrubk1 ru_b ru_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmrubk2 ru_b ru_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver

* rd flop, d tied high
xmrd1 rd_s1 rr_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while reset is low
xmrd2 rd_a fb rd_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while the clock is low
xmrd3 rd_a rr_rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears a fast, sets the reset pulse edge
xmrd4 rd_b rd_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, so b is restored in the same time after a short or a long pulse
xmrd5 rd_b fb rd_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock edge discharges b
xmrd6 rd_s2 rd_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the clock device
xmrdai1 rd_an rd_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrdai2 rd_an rd_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrdak1 rd_a rd_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, 3 um long so the two series arming pmos win at ss, -40 c
xmrdak2 rd_a rd_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmrdbi1 rd_bn rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrdbi2 rd_bn rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmrdbk1 rd_b rd_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmrdbk2 rd_b rd_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver

* rr reset when both flops fired or clear, oai gate and delay
xmrrn1 rr_req ru_b rr_h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down while either flop is idle
xmrrn2 rr_req rd_b rr_h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down while either flop is idle
xmrrn3 rr_h clrb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series device, wider
xmrrp1 rr_g ru_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up sets the reset edge
xmrrp2 rr_req rd_b rr_g vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up sets the reset edge
xmrrp3 rr_req clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pull-up, static
xmrrd1n rr_reqb rr_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 um long sets the deliberate delay
xmrrd1p rr_reqb rr_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p/n ratio for equal edges
xmrrd2n rr_rst rr_reqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four clear gates
xmrrd2p rr_rst rr_reqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four clear gates

* falling-edge detector

* fu flop, d tied high
xmfu1 fu_s1 fr_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while reset is low
xmfu2 fu_a refb fu_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while the clock is low
xmfu3 fu_a fr_rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears a fast, sets the reset pulse edge
xmfu4 fu_b fu_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, so b is restored in the same time after a short or a long pulse
xmfu5 fu_b refb fu_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock edge discharges b
xmfu6 fu_s2 fu_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the clock device
xmfuai1 fu_an fu_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfuai2 fu_an fu_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfuak1 fu_a fu_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, 3 um long so the two series arming pmos win at ss, -40 c
xmfuak2 fu_a fu_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmfubi1 fu_bn fu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfubi2 fu_bn fu_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfubk1 fu_b fu_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmfubk2 fu_b fu_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver

* fd flop, d tied high
xmfd1 fd_s1 fr_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while reset is low
xmfd2 fd_a fbb fd_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms a while the clock is low
xmfd3 fd_a fr_rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears a fast, sets the reset pulse edge
xmfd4 fd_b fd_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide, so b is restored in the same time after a short or a long pulse
xmfd5 fd_b fbb fd_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock edge discharges b
xmfd6 fd_s2 fd_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the clock device
xmfdai1 fd_an fd_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfdai2 fd_an fd_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfdak1 fd_a fd_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, 3 um long so the two series arming pmos win at ss, -40 c
xmfdak2 fd_a fd_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmfdbi1 fd_bn fd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfdbi2 fd_bn fd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense inverter
xmfdbk1 fd_b fd_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver
xmfdbk2 fd_b fd_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak hold, loses to every driver

* fr reset when both flops fired or clear, oai gate and delay
xmfrn1 fr_req fu_b fr_h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down while either flop is idle
xmfrn2 fr_req fd_b fr_h vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down while either flop is idle
xmfrn3 fr_h clrb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series device, wider
xmfrp1 fr_g fu_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up sets the reset edge
xmfrp2 fr_req fd_b fr_g vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up sets the reset edge
xmfrp3 fr_req clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pull-up, static
xmfrd1n fr_reqb fr_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 um long sets the deliberate delay
xmfrd1p fr_reqb fr_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p/n ratio for equal edges
xmfrd2n fr_rst fr_reqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four clear gates
xmfrd2p fr_rst fr_reqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four clear gates

* up output, or of both detectors
xmupo1 up_x ru_b up_h1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the b nodes is the or of the flops
xmupo2 up_h1 fu_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand series device
xmupo5 up_x fu_b up_h2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack in swapped order, so both inputs see the same delay
xmupo6 up_h2 ru_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack in swapped order
xmupo3 up_x ru_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xmupo4 up_x fu_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xmupi1 up_q up_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement branch, one stage
xmupi2 up_q up_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ complement branch, one stage
xmupt1 up_p vdd up_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate matches the complement's inverter delay
xmupt2 up_p vss up_x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matches the complement's inverter delay
xmupk1 up_q up_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmupk2 up_q up_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmupk3 up_p up_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmupk4 up_p up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmupd1 up up_q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump switch gate and wire
xmupd2 up up_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pump switch gate and wire
xmupd3 upb up_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same drive as the true output
xmupd4 upb up_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drive as the true output

* dn output, or of both detectors
xmdno1 dn_x rd_b dn_h1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of the b nodes is the or of the flops
xmdno2 dn_h1 fd_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand series device
xmdno5 dn_x fd_b dn_h2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack in swapped order, so both inputs see the same delay
xmdno6 dn_h2 rd_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack in swapped order
xmdno3 dn_x rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xmdno4 dn_x fd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xmdni1 dn_q dn_x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement branch, one stage
xmdni2 dn_q dn_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ complement branch, one stage
xmdnt1 dn_p vdd dn_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate matches the complement's inverter delay
xmdnt2 dn_p vss dn_x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate matches the complement's inverter delay
xmdnk1 dn_q dn_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmdnk2 dn_q dn_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmdnk3 dn_p dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmdnk4 dn_p dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the two branches
xmdnd1 dn dn_q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump switch gate and wire
xmdnd2 dn dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pump switch gate and wire
xmdnd3 dnb dn_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same drive as the true output
xmdnd4 dnb dn_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drive as the true output

cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_rr_rst rr_rst vss 2f
cw_rr_req rr_req vss 1f
cw_fr_rst fr_rst vss 2f
cw_fr_req fr_req vss 1f
cw_refb refb vss 1f
cw_fbb fbb vss 1f
.ends dpfd
