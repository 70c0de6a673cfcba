.subckt hebrailamp_bias vdd vss fast cal enable fastb output_enable output_enb bp bn bt blim bias_ok

* BETA MULTIPLIER
* About 5 uA at typ. The core runs in moderate inversion, so 1/R sets gm of the signal path.
XMB1 ncore ncore vss vss sg13_hv_nmos w=5u l=2u ng=1       ; diode, unit area
XMB2 pcore ncore nres vss sg13_hv_nmos w=20u l=2u ng=2     ; area ratio 4
XRB nres vss vss rppd w=1u l=80u                           ; about 21 kOhm for 5 uA
XMB3 ncore pcore vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMB4 pcore pcore vdd vdd sg13_hv_pmos w=10u l=2u ng=1
* The core's own loop rang at 35 MHz on the fast process at -40 C with wcs passives once a step
* disturbed it. A capacitor on the PMOS gate sets its dominant pole.
XCB pcore vdd cap_cmim w=25.8u l=25.8u                     ; 1 pF

* START-UP
* The detector sees the core gate, not the supply edge, so a core held at zero current restarts too.
XMS1 sense ncore vss vss sg13_hv_nmos w=2u l=1u            ; pulls sense low once the core runs
XMS2 sense vss vdd vdd sg13_hv_pmos w=0.5u l=20u           ; weak pull-up, about 2 uA at 3.3 V
XMS3 pcore sense start_gate vss sg13_hv_nmos w=1u l=1u     ; injects only while sense is high
* sense is high in shutdown, so the injection is opened by enable; otherwise it would fight the
* pcore clamp and restart the core.
XMS4 start_gate enable vss vss sg13_hv_nmos w=1u l=0.5u    ; series switch

* MODE GATE
* fastb = NOR(fast, cal): the calibration always runs in fast mode.
XMI1 fastb fast modestack vdd sg13_hv_pmos w=2u l=0.5u
XMI3 modestack cal vdd vdd sg13_hv_pmos w=2u l=0.5u
XMI2 fastb fast vss vss sg13_hv_nmos w=0.5u l=0.5u
XMI4 fastb cal vss vss sg13_hv_nmos w=0.5u l=0.5u

* SUPPLY GOOD
* The stack conducts I = (VDD - V_SG - V_GS) / R, and its mirror overcomes a core leg once VDD is
* near 2.2 V. The core leg's PTAT part offsets most of the diodes' negative TC. The rest of the
* spread (2.04 V to 2.49 V over the corners, 40 mV sigma of mismatch) follows the core current,
* which moves with process and with the rppd corner. A supply below this level must not start
* the calibration, because its search would lock in a code for the wrong supply.
XMV1 drop_p drop_p vdd vdd sg13_hv_pmos w=10u l=2u         ; low density, V_SG near 0.73 V at 1 uA
* The stack is opened at its top, so the resistor rests at vss in shutdown and the stack comes
* back after the core; with the switch below the resistor, its charge drove drop_n up on waking
* and bias_ok pulsed high for a few ns before the core leg had settled.
XMV14 drop_p enb drop_switch vdd sg13_hv_pmos w=10u l=0.5u  ; a few kOhm, a few mV on the threshold
XRV drop_switch drop_n vss rppd w=0.5u l=2000u             ; about 1.0 MOhm
XMV2 drop_n drop_n vss vss sg13_hv_nmos w=20u l=1u         ; low density
XMV3 supply_low drop_n vss vss sg13_hv_nmos w=20u l=1u     ; 1:1 against the core leg
XMV4 supply_low pcore vdd vdd sg13_hv_pmos w=2u l=2u       ; core leg, a fifth of XMB4
XMV5 hysteresis drop_n vss vss sg13_hv_nmos w=2.5u l=1u    ; an eighth more once good, 0.10 V to 0.16 V
XMV6 supply_low supply_good hysteresis_stack vss sg13_hv_nmos w=0.5u l=0.5u ; hysteresis switch
* The branch opens while cal is high. A supply that sags during the search then drops bias_ok at
* the rising threshold, and the search restarts instead of running down into the input handover.
XMV11 hysteresis_stack cal_b hysteresis vss sg13_hv_nmos w=0.5u l=0.5u ; series switch, as XMV6
XMV12 cal_b cal vdd vdd sg13_hv_pmos w=0.5u l=0.5u         ; minimum inverter, one gate load on cal
XMV13 cal_b cal vss vss sg13_hv_nmos w=0.5u l=0.5u
XMV7 supply_good supply_low vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; two inverters square the slow edge
XMV8 supply_good supply_low vss vss sg13_hv_nmos w=0.5u l=0.5u
XMV9 supply_bad supply_good vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMV10 supply_bad supply_good vss vss sg13_hv_nmos w=0.5u l=0.5u

* SHUTDOWN
* supply_low is pulled high while the stack is open, so supply_bad and with it bias_ok hold their
* bad levels. The core and every line go to a rail rather than decay, because a line left floating
* keeps the stacks alive for tens of microseconds.
* The switches are minimum size: each only holds a node that carries no current once off.
XME1 enb enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XME2 enb enable vss vss sg13_hv_nmos w=0.5u l=0.5u
XME3 supply_low enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XME4 ncore enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XME5 pcore enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XME6 bn enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XME7 bt enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XME8 bp enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* OUTPUT STAGE RELEASE
* The class-AB core keeps its clamps until the lines have settled, because its stacks and the
* summing sources come back at different rates and both output devices would pull meanwhile.
* A sink from bn discharges wake_ramp, so the delay follows the bias current and the mode. The
* PMOS side (gp, dp2) is let go first, because dp2 falls slower than dn2 rises, and output_enb
* then falls at the rate of its own sink. Both lines return at once when enable falls.
XMK1 wake_ramp enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMK2 wake_ramp bn vss vss sg13_hv_nmos w=0.5u l=2u         ; 0.5 uA in fast mode
XCK wake_ramp vss cap_cmim w=14u l=14u                     ; 0.3 pF, about 0.5 us at typ
XMK3 output_enable wake_ramp vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMK4 output_enable wake_ramp vss vss sg13_hv_nmos w=0.5u l=0.5u
XMK7 wake_ramp output_enable vss vss sg13_hv_nmos w=0.5u l=2u ; sharpens the edge, weaker than XMK1
XMK5 output_enb output_enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMK6 output_enb bn vss vss sg13_hv_nmos w=3u l=2u          ; 3 uA in fast mode, about 13 ns at typ

* BIAS GOOD
* bias_ok = NOR(sense, supply_bad): the core runs and VDD has passed the supply threshold.
XMG1 bias_ok sense nor_stack vdd sg13_hv_pmos w=1u l=0.5u  ; series pair, twice the width
XMG3 nor_stack supply_bad vdd vdd sg13_hv_pmos w=1u l=0.5u
XMG2 bias_ok sense vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG4 bias_ok supply_bad vss vss sg13_hv_nmos w=0.5u l=0.5u

* DISTRIBUTION
* One leg always, three more in fast mode: 2.5 uA or 10 uA into the line diodes.
XML0 bn pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1          ; half the core device
XML1 leg1 pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1
XML2 leg2 pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1
XML3 leg3 pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1
XMW1 bn fastb leg1 vdd sg13_hv_pmos w=2u l=0.5u            ; leg switches, small drop
XMW2 bn fastb leg2 vdd sg13_hv_pmos w=2u l=0.5u
XMW3 bn fastb leg3 vdd sg13_hv_pmos w=2u l=0.5u

* TRIM LINE
* Scaled by three with the mode, not four, because gm1 of the input pairs falls by about three
* in slow mode; one code then holds the offset in both modes.
XMT0 bt pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1          ; 2.5 uA always
XMT1 trimleg1 pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1
XMT2 trimleg2 pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1
XMX1 bt fastb trimleg1 vdd sg13_hv_pmos w=2u l=0.5u
XMX2 bt fastb trimleg2 vdd sg13_hv_pmos w=2u l=0.5u
XMDT bt bt vss vss sg13_hv_nmos w=7.5u l=2u ng=1           ; line density at 7.5 uA

* LIMIT REFERENCE
* One leg outside the mode switch, so the output current limit is the same in both modes.
XMLIM blim pcore vdd vdd sg13_hv_pmos w=5u l=2u ng=1        ; 2.5 uA always

* LINE DIODES
* Every current source of the amplifier mirrors these at W/L = 5 per 10 uA.
XMDN bn bn vss vss sg13_hv_nmos w=10u l=2u ng=1
XMNP bp bn vss vss sg13_hv_nmos w=10u l=2u ng=1
XMDP bp bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1

* WIRE LOADS
C1 ncore vss 2f
C2 pcore vss 2f
C3 nres vss 2f
C4 sense vss 2f
C5 fastb vss 2f
C6 leg1 vss 2f
C7 leg2 vss 2f
C8 leg3 vss 2f
C9 trimleg1 vss 2f
C10 trimleg2 vss 2f
C11 modestack vss 2f
C12 drop_p vss 2f
C13 drop_n vss 2f
C14 supply_low vss 2f
C15 hysteresis vss 2f
C16 supply_good vss 2f
C17 supply_bad vss 2f
C18 nor_stack vss 2f
C19 hysteresis_stack vss 2f
C20 cal_b vss 2f
C21 start_gate vss 2f
C22 drop_switch vss 2f
C23 wake_ramp vss 2f
C24 enb vss 2f
.ends
