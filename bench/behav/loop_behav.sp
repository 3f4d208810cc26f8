Behavioural loop settling from a preset phase error

* loop numbers, nominal at tt and 5.0 GHz
.param vdd = 0.7
.param fref = 312.5meg
.param nratio = 16
.param kvco = 3g
.param icp = 33.5u
.param r_loop = 10k
.param c1 = 12.7p
.param c2 = 0.20p
.param v_lock = 0.35

* start and stop
.param t_first = 100p
.param preset = 150p
.param t_stop = 400n

* detector and pump delays, which add up to the loop's 100 ps of block delay
.param t_sense = 30p
.param t_clock = 50p
.param t_edge = 40p
.param t_reset = 40p

* divider edge as a share of the reference period
.param share_edge = {t_edge*fref}

* reference through 50 ohm into the detector's input
Vref refsrc 0 PULSE(0 {vdd} {t_first - t_edge/2} {t_edge} {t_edge} {0.5/fref - t_edge} {1/fref})
Rref refsrc ref 50
Cref ref 0 2f

* tri-state detector
Asense [ref fb] [refd fbd] sense
Aone one high
Aup one refd NULL rst up upb flop
Adn one fbd NULL rst dn dnb flop
Arst [up dn] rst both
Adrive [up dn] [upa dna] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={t_sense} fall_delay={t_sense})
.model high d_pullup(load=0)
.model flop d_dff(clk_delay={t_clock} set_delay={t_clock} reset_delay={t_clock} ic=0 rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay={t_reset} fall_delay={t_reset})
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge})

* pump
Bpump 0 vctrl I = {icp}*(v(upa) - v(dna))/{vdd}

* filter
Rloop vctrl nc1 {r_loop}
C1 nc1 0 {c1} ic={v_lock}
C2 vctrl 0 {c2} ic={v_lock}

* oscillator phase in ring cycles, started so the first fb edge lags the first reference edge by preset
Bring 0 phase I = 1p*({nratio*fref} + {kvco}*(v(vctrl) - {v_lock}))
Cphase phase 0 1p ic={nratio*(1 + share_edge/2 - fref*(t_first + preset))}

* divide by 16, rising over the first share_edge of each fb cycle and falling half a cycle later
.func cycle(x) {x - floor(x)}
Bdivide fb 0 V = {vdd}*max(0, min(1, min(cycle(v(phase)/{nratio})/{share_edge}, (0.5 + {share_edge} - cycle(v(phase)/{nratio}))/{share_edge})))

* Write the output on a 5 ps grid. The edges are straight ramps, so crossings read from it stay exact.
.options method=trap interp
.tran 5p {t_stop} 0 2p uic

.control
run
wrdata loop_behav.txt v(ref) v(fb) v(vctrl)
.endc
.end
