v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {camref at the code for 1.2 V at tt and 27 C} -480 -320 0 0 0.6 0.6 {}
T {Open, netlist and simulate from this folder, so that xschem finds camref.sym.
The code is set in the CODE block, and the core starts in its on state from the .nodeset in BLOCK.} -480 -260 0 0 0.3 0.3 {}
T {coarse, thermometer} -600 250 0 0 0.3 0.3 {}
T {medium, thermometer} -600 410 0 0 0.3 0.3 {}
T {fine, binary} -600 570 0 0 0.3 0.3 {}
C {camref.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=p1 lab=coarse[2:0]}
C {lab_pin.sym} -120 0 0 0 {name=p2 lab=medium[4:0]}
C {lab_pin.sym} -120 40 0 0 {name=p3 lab=fine[7:0]}
C {lab_pin.sym} 120 -80 0 1 {name=p4 lab=vdd}
C {lab_pin.sym} 120 -40 0 1 {name=p5 lab=vref}
C {lab_pin.sym} 120 0 0 1 {name=p6 lab=iout}
C {lab_pin.sym} 120 40 0 1 {name=p7 lab=gen_vss}
C {gnd.sym} 120 80 0 0 {name=l1 lab=0}
C {vsource.sym} 340 -120 0 0 {name=VDD value="\{supply\}"}
C {lab_pin.sym} 340 -150 0 0 {name=p8 lab=vdd}
C {gnd.sym} 340 -90 0 0 {name=l2 lab=0}
C {vsource.sym} 460 -120 0 0 {name=VGEN value=0}
C {lab_pin.sym} 460 -150 0 0 {name=p9 lab=gen_vss}
C {gnd.sym} 460 -90 0 0 {name=l3 lab=0}
C {vsource.sym} 580 -120 0 0 {name=VOUT value=0.6}
C {lab_pin.sym} 580 -150 0 0 {name=p10 lab=iout}
C {gnd.sym} 580 -90 0 0 {name=l4 lab=0}
C {capa.sym} 700 -120 0 0 {name=CL value=10p m=1}
C {lab_pin.sym} 700 -150 0 0 {name=p11 lab=vref}
C {gnd.sym} 700 -90 0 0 {name=l5 lab=0}
C {isource.sym} 820 -120 0 0 {name=ILOAD value=0}
C {lab_pin.sym} 820 -150 0 0 {name=p12 lab=vref}
C {gnd.sym} 820 -90 0 0 {name=l6 lab=0}
C {vsource.sym} -360 260 0 0 {name=Vcoarse2 value="\{supply*(code_coarse > 2)\}"}
C {lab_pin.sym} -360 230 0 0 {name=p13 lab=coarse[2]}
C {gnd.sym} -360 290 0 0 {name=l7 lab=0}
C {vsource.sym} -260 260 0 0 {name=Vcoarse1 value="\{supply*(code_coarse > 1)\}"}
C {lab_pin.sym} -260 230 0 0 {name=p14 lab=coarse[1]}
C {gnd.sym} -260 290 0 0 {name=l8 lab=0}
C {vsource.sym} -160 260 0 0 {name=Vcoarse0 value="\{supply*(code_coarse > 0)\}"}
C {lab_pin.sym} -160 230 0 0 {name=p15 lab=coarse[0]}
C {gnd.sym} -160 290 0 0 {name=l9 lab=0}
C {vsource.sym} -360 420 0 0 {name=Vmedium4 value="\{supply*(code_medium > 4)\}"}
C {lab_pin.sym} -360 390 0 0 {name=p16 lab=medium[4]}
C {gnd.sym} -360 450 0 0 {name=l10 lab=0}
C {vsource.sym} -260 420 0 0 {name=Vmedium3 value="\{supply*(code_medium > 3)\}"}
C {lab_pin.sym} -260 390 0 0 {name=p17 lab=medium[3]}
C {gnd.sym} -260 450 0 0 {name=l11 lab=0}
C {vsource.sym} -160 420 0 0 {name=Vmedium2 value="\{supply*(code_medium > 2)\}"}
C {lab_pin.sym} -160 390 0 0 {name=p18 lab=medium[2]}
C {gnd.sym} -160 450 0 0 {name=l12 lab=0}
C {vsource.sym} -60 420 0 0 {name=Vmedium1 value="\{supply*(code_medium > 1)\}"}
C {lab_pin.sym} -60 390 0 0 {name=p19 lab=medium[1]}
C {gnd.sym} -60 450 0 0 {name=l13 lab=0}
C {vsource.sym} 40 420 0 0 {name=Vmedium0 value="\{supply*(code_medium > 0)\}"}
C {lab_pin.sym} 40 390 0 0 {name=p20 lab=medium[0]}
C {gnd.sym} 40 450 0 0 {name=l14 lab=0}
C {vsource.sym} -360 580 0 0 {name=Vfine7 value="\{supply*(floor(code_fine/128)%2)\}"}
C {lab_pin.sym} -360 550 0 0 {name=p21 lab=fine[7]}
C {gnd.sym} -360 610 0 0 {name=l15 lab=0}
C {vsource.sym} -260 580 0 0 {name=Vfine6 value="\{supply*(floor(code_fine/64)%2)\}"}
C {lab_pin.sym} -260 550 0 0 {name=p22 lab=fine[6]}
C {gnd.sym} -260 610 0 0 {name=l16 lab=0}
C {vsource.sym} -160 580 0 0 {name=Vfine5 value="\{supply*(floor(code_fine/32)%2)\}"}
C {lab_pin.sym} -160 550 0 0 {name=p23 lab=fine[5]}
C {gnd.sym} -160 610 0 0 {name=l17 lab=0}
C {vsource.sym} -60 580 0 0 {name=Vfine4 value="\{supply*(floor(code_fine/16)%2)\}"}
C {lab_pin.sym} -60 550 0 0 {name=p24 lab=fine[4]}
C {gnd.sym} -60 610 0 0 {name=l18 lab=0}
C {vsource.sym} 40 580 0 0 {name=Vfine3 value="\{supply*(floor(code_fine/8)%2)\}"}
C {lab_pin.sym} 40 550 0 0 {name=p25 lab=fine[3]}
C {gnd.sym} 40 610 0 0 {name=l19 lab=0}
C {vsource.sym} 140 580 0 0 {name=Vfine2 value="\{supply*(floor(code_fine/4)%2)\}"}
C {lab_pin.sym} 140 550 0 0 {name=p26 lab=fine[2]}
C {gnd.sym} 140 610 0 0 {name=l20 lab=0}
C {vsource.sym} 240 580 0 0 {name=Vfine1 value="\{supply*(floor(code_fine/2)%2)\}"}
C {lab_pin.sym} 240 550 0 0 {name=p27 lab=fine[1]}
C {gnd.sym} 240 610 0 0 {name=l21 lab=0}
C {vsource.sym} 340 580 0 0 {name=Vfine0 value="\{supply*(code_fine%2)\}"}
C {lab_pin.sym} 340 550 0 0 {name=p28 lab=fine[0]}
C {gnd.sym} 340 610 0 0 {name=l22 lab=0}
C {code_shown.sym} 980 -320 0 0 {name=MODELS only_toplevel=true value="tcleval(.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* ngspice's default reltol leaves vref about 1 mV loose
.option reltol=1e-5 abstol=1e-15 gmin=1e-15
)"}
C {code_shown.sym} 980 -140 0 0 {name=BLOCK only_toplevel=true value="tcleval(* make extract writes the extracted block
.include [file normalize [xschem get current_dirname]/../build/extracted/camref.spice]
* The reference core's on state as the benches set it, on the net names of the extracted block.
* A schematic netlist names these nodes xdut.xreference.ng and so on instead.
.nodeset v(xdut.xreference_ng)=0.4593 v(xdut.xreference_pg)=0.9114 v(xdut.xreference_rs)=0.0683
.nodeset v(xdut.xreference_m3_x)=1.6300 v(xdut.xreference_m4_x)=1.6300
.nodeset v(xdut.xreference_ma_x)=1.6300 v(xdut.xreference_mb_x)=1.6300
)"}
C {code_shown.sym} 980 100 0 0 {name=CODE only_toplevel=true value="* coarse and medium are thermometer levels (0 to 3 and 0 to 5), fine is binary (0 to 255)
.param supply=1.8 code_coarse=1 code_medium=3 code_fine=130"}
C {code_shown.sym} 980 220 0 0 {name=CONTROL only_toplevel=true value=".control
op
print v(vref) i(VGEN) i(VOUT) i(VDD)
.endc"}
