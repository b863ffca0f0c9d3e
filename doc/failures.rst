.. ===========================================================================
.. failures.rst    Design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry names the block, what failed, why, and what changed. Figures are
from the schematic at the corner named, on the block's own testbench unless
another bench is given.

1. Core
-------

1.1 LO edges too slow
   The first LO driver (NMOS/PMOS 1.2/2.4, 4/8 and 13/26 um) gave a 49 ps rise
   and a 41 ps fall at tt and widened lo to 25.96%. Doubling the last stage
   only reached 37 ps, because the middle stage's 70 to 80 ps edge was the
   real limit. The taper was redone as 5/12, 20/48 and 30/72 um, which gives
   31 ps at slow_cold and 20 ps at fast_hot (``block_core_tone``).

1.2 LO pulse lost at slow_cold
   A first driver stage with a fanout of about 8 never finished its swing
   inside the 167 ps pulse at slow_cold. Its node peaked at 0.83 V of 1.08 V
   and lo fell short. The retaper of 1.1 fixed it.

1.3 Larger last stage, slower edge
   Sweeping the last NMOS from 30 to 50 um at slow_cold slowed the edge,
   because its own drain and input load grow faster than its drive. The last
   stage stays at 30/72 um.

1.4 Bandwidth short at slow_cold and 0.5 GHz
   With C_B at 7.5 pF the bandwidth at slow_cold and 0.5 GHz was 14.85 MHz,
   under the 15 MHz design goal. C_B is now 6.7 pF, which gives 16.0 MHz
   there and 24.8 MHz at fast_hot and 1.5 GHz.

1.5 Drawn switches and drivers shorted source to drain
   The first drawing extracted every device with source, drain and body on
   one net. The fet generator's defaults (``viasrc 100 viadrn 100``) put a
   Metal2 stripe with Via1 on every diffusion, so the horizontal Metal2
   straps of the script joined all of them. The script now asks for
   ``viasrc 0 viadrn 0`` and places its own Via1 on the odd diffusions under
   the drain strap and on the even ones under the source strap
   (``signoff extract``).

1.6 Rails too close to the gate straps (M1.e)
   Supply rails drawn over the bottom and top sides of the guard rings
   merged with them into wide Metal1, which needs 0.22 um to the gate strap
   inside the ring where 0.185 um was left (32 errors). The rails now keep
   0.3 um from the rings and reach each ring through a 0.6 um stub.

1.7 Metal2 notches at the switch gate pads (M2.b)
   A 2 um gate pad under each switch left notches of less than 0.21 um
   against the generator's own gate contact pads (16 errors). The pad now
   spans the whole gate strap.

1.8 Extracted core slow to simulate
   Magic extracts every finger as its own device, so the core has 324
   devices in place of 36, with 613 fF of wiring. A 103 ns ``core_tone`` run
   took 171 to 214 CPU-seconds at the three corners against 18 to 23 for the
   schematic. The tone now settles for 50 ns and is read over 20 ns, which
   moves the gain by less than 0.01 dB and gives 123 to 177 CPU-seconds
   over two sign-off runs (``signoff run signoff/piestack_core.toml``). In
   the whole circuit the held-code ``sweep`` at tt took 1,046 CPU-seconds
   with the extracted core against 477 with the schematic. The
   whole-circuit configuration therefore takes the extraction with the
   fingers of each device merged back into one instance, with their widths
   and diffusion areas summed and every wiring capacitance kept
   (tools/merge_fingers.py, ``make extract``). A ``divider_start`` run at tt
   then took 47 CPU-seconds against 45 on the schematic core. The core's own
   configuration signs off on Magic's netlist as it is.

1.9 LO driver lost narrow ph pulses at slow_cold
   The 12u/5u, 48u/20u and 72u/30u driver passed no lo pulse for ph pulses
   of 10 to 15% at slow_cold and 1.5 GHz, and turned 18% into 13.1% with a
   50 ps rise (``block_lo_driver``, schematic, 32 ps ph edges through 50
   ohm, run build/runs/drv_base_sc). The input stage drove four times its
   own gate width, so s1 rose too slowly, and the 20u NMOS of the middle
   stage then could not pull s2 down through the Miller load of the output
   stage inside a 100 ps pulse. On the extracted core of that driver 18%
   gave 4.5% and the edges were 40 ps (run build/runs/drv_base_sc_ext).

   The input stage is now 20u/8u at a fanout of 2 into a 40u/18u middle
   stage, and the output stage stays at 72u/30u. The widths below are the
   50% widths of lo0 for ph pulses from the testbench at 1.5 GHz
   (schematic, runs build/runs/drv_sch and, for the old driver,
   build/runs/drv_base_sc and build/runs/drv_base_tt_fh).

   ===========  =====  =====  =====  =====  =====  =====
   ph width, %  10     12     15     18     21     25
   ===========  =====  =====  =====  =====  =====  =====
   slow_cold    0      0      14.5   19.0   22.6   26.8
   tt           9.1    12.5   16.0   19.2   22.2   26.2
   fast_hot     10.8   13.1   16.2   19.2   22.2   26.2
   old, slow    0      0      0      13.1   19.6   25.0
   old, fast    8.9    12.0   15.7   18.9   21.9   25.9
   ===========  =====  =====  =====  =====  =====  =====

   At 25% the lo edges are 33.6/32.6 ps at slow_cold, 25.8/23.9 ps at tt
   and 21.4/20.4 ps at fast_hot (rise/fall, 10 to 90%). The rise at a 15%
   pulse is 34.5 ps at slow_cold. Below about 18% the lo width still grows
   by 1.5 points for each point of ph at slow_cold. The input capacitance
   on ph rises from 25.6 to 44.0 fF at slow_cold (27.7 to 47.4 at tt, 30.2
   to 50.6 at fast_hot), so the phase generator's output inverter must grow
   with it. The ``core_tone`` gain on the schematic core is 4.49, 4.06 and
   3.51 dB at slow_cold, tt and fast_hot, against 4.91, 4.49 and 3.71 dB
   with the old driver (run build/runs/drv_sch_tone).

   On the extracted core the driver gives 13.3, 18.7, 22.5 and 26.7% for
   ph pulses of 15, 18, 21 and 25% at slow_cold, and 26.1% for 25% at
   fast_hot (run build/runs/drv_ext). Its lo edges at 25% are 38.9/40.1 ps
   at slow_cold and 23.5/24.1 ps at fast_hot, over the 35 and 22 ps
   targets, because the drawn lo net adds 47 fF of its own wiring beside
   the 20 fF of the testbench (open). The old driver gave 40 ps at
   slow_cold on its extraction. The extracted ``core_gain`` is 3.84, 4.32
   and 3.28 dB at tt, slow_cold and fast_hot (``signoff run
   signoff/piestack_core.toml``, copied to build/runs/drv_signoff).

1.10 Driver share of the fall spacing error
   With identical ph edges on the four drivers, the falls of lo at the
   switch threshold were compared over ten samples at slow_cold and 1.5 GHz
   (``block_lo_driver``, schematic). The old driver gave spreads of 2.3 to
   6.2 ps (0.35 to 0.92 point) and a spacing error of 0.39 point rms, from
   -0.76 to +0.92 point (run build/runs/drv_base_sc_mc). The new driver
   gives spreads of 1.0 to 3.4 ps (0.15 to 0.51 point) and 0.22 point rms,
   from -0.51 to +0.48 point (run build/runs/drv_sch_sc_mc).

   The kit draws one 2 nm length error for each instance, whatever its
   width or finger count, so a stage drawn as one instance carries a full
   1.5% drive error into the fall. Each stage is therefore split into
   parallel instances of two or more fingers. On a 16u/6u, 32u/18u,
   72u/30u trial driver the spacing error was 0.34 point rms as single
   instances, 0.30 with two or three instances a device, and 0.21 with
   every device split into pieces of two fingers. The last split slowed
   the lo fall at slow_cold from 34.6 to 36.5 ps, so the output stage is
   kept in two halves (scratch runs in build/runs/drv_explore, the same
   deck with the driver replaced).

   Whole-circuit runs take the merged extraction, in which
   tools/merge_fingers.py joins the parallel instances of a stage into one
   device, so those runs and the model's seeded phase generator runs draw
   one length error for each stage. They overstate the driver's share of
   the spacing error, by about as much as 0.30 point rms exceeds 0.21 on
   the trial driver above.

1.11 Driver trials not kept
   The trials below were run on the ``block_lo_driver`` deck at slow_cold
   and fast_hot, 1.5 GHz (build/runs/drv_explore). A balanced 12u/5u,
   30u/12u middle taper gave 7.5% for a 15% pulse and a 39 ps rise. Five
   stages from 6u/2.5u gave no pulse at 15% and 220 ps of delay. Skewed
   input and middle stages (16u/6u and 32u/18u, output 72u/33u) passed 15%
   as 14.7% with 35.6 fF on ph, but widened lo by 3.1 points at 25% and
   slow_cold and by 1.9 points at fast_hot. The wider pulses overlap, and
   ``core_tone`` fell to 2.76 dB at fast_hot on the schematic (its run
   folder was reused as build/runs/drv_sch_tone for the kept driver). A
   larger output stage (84u/36u) did not speed the edges.

2. Phase generator
------------------

2.1 Divider miscounts at slow_cold and 3 GHz
   The first divider wrote its latches through 1u/1.5u transmission gates into
   about 25 fF of keeper and output load. At ss, 1.08 V and -40 C the write
   took more than a quarter clock, the overlapping clock edges let the keeper
   fight it, and the divider counted by about three (widths of 54 to 61%).
   Wider gates with a smaller keeper stalled it. The latches are now clocked
   inverters (2u/4u stacks) that drive their node, held by a weak
   cross-coupled pair, and the divider toggles at all three corners at 1.5 GHz.

2.2 Divider stuck at start-up
   Two early dividers started from an operating point with both latch sides
   level, or circulated a both-high state, and never toggled. The keeper pairs
   are 10% unequal, which resolves a level start at every corner without
   bending the edges.

2.3 Phases paired unequally
   With clkb an inverter behind clk, and master and slave outputs behind
   different numbers of stages, phases 0 and 2 differed from 1 and 3 by 1.5
   points at tt and 8 points at slow_cold. Both clocks now pass two stages
   from clk2x (a transmission gate stands in for one inverter), a small
   cross-coupled pair aligns them, and every phase edge follows a rising latch
   node through one equal tap inverter. The pairing is now 0.7 point at tt
   and 1.3 points at slow_cold.

2.4 Untrimmed widening not a fixed time
   The first trailing-edge stretch was a loose copy of the trim cell, with
   floating leg nodes that kept charge from the previous period. Its widening
   was 17 ps at 1.5 GHz but 42 ps at 0.5 GHz at tt, while the trim range was
   23 to 32 ps, so code 15 stayed above 25% at 0.5 GHz. The stretch is now an
   exact copy of the trim ramp held at code 4, and the ramp node is emptied
   every half period.

2.5 Largest step 1.54 times the mean
   Binary current legs give a delay of 1/N, whose steps bend by 1.42 across
   the code, which left no room for both the fast_hot step and the range. The
   trim now switches binary-weighted capacitor units, which gives equal steps.

2.6 Trim too steep at slow_cold
   At slow_cold and 1.5 GHz the ph trailing edge takes 181 ps from 10 to
   90%, because the NAND is driven by the small restoring inverters and
   itself drives the 28 fF LO driver input. The LO driver then turns each
   0.76 point of ph width per code into 1.9 points at lo, and more at higher
   codes: lo0 is 26.1, 24.2, 21.7 and 14.5% at codes 0, 1, 2 and 4, and the
   pulse vanishes at code 15 (``block_phasegen`` with codes 0, 1, 2 and 4,
   slow_cold, 1.5 GHz). With the detector and wire loads on lo, code 1 gives
   18.4 to 22.5% in the mixer run, which takes the bandwidth to 10.7 MHz, and
   one trim sample loses a phase at code 2.

   One repair was tried on the same bench and not kept: a NAND of half the
   size followed by two inverters (2u/4u, 6u/12u). It gave ph edges of 32 to
   50 ps at tt and fast_hot with steps of 0.28 to 0.43 point, but at
   slow_cold code 0 fell to 22.6 to 24.3% and the ph pulse itself vanished at
   code 4. The pulse is lost inside the phase generator, where the trim and
   stretch ramps are slow beside the 167 ps pulse at ss and -40 C, so the
   next repair must shorten the ramps at slow_cold (a stronger charging
   device with a larger unit capacitor) rather than the output stage alone.
   The phase cell was redrawn along those lines, as 2.7 to 2.13 describe.

2.7 Trim units on a floating n-well
   Each trim unit was a PMOS whose drain, source and n-well formed the
   switched node. The well-to-substrate capacitance and diode are not in the
   device model, so an off unit looked more off in simulation than it would
   in silicon. The units are now NMOS gate capacitors whose source and drain
   are the switched node, so every junction on that node is in the model.

2.8 Step ratio of 3 with MIM units
   A first redraw charged the ramp through a 0.8 kohm rppd resistor into
   binary MIM units of 1.1 by 1.1 um. At the lo gates the step was 1.0 point
   at slow_cold and 0.32 point at fast_hot (ratio 3.1), and codes above 10
   lost their lo pulse at slow_cold (held codes on the sweep circuit, codes
   0, 1, 8 and 15, 1.5 GHz). The switch transistor and the ramp inverter
   still set most of the delay, so the resistor and MIM corners did not
   help. NMOS gate units grow at fast_hot, where the ramp passes further
   above their threshold before the inverter trips, so they offset part of
   the faster charging. The step depends strongly on the trip point. With
   0.5/0.56 um units a 4u/1.2u ramp inverter gave 0.19 to 0.39 point at
   slow_cold against 0.29 at fast_hot, and a 3u/1.2u inverter gave a ratio
   of 1.7 (``sweep``, slow_cold and fast_hot, 1.5 GHz). 2.16 explains why
   neither was kept.

2.9 Clear trim units floating at fast_hot
   With only an NMOS switch, the source and drain of a clear unit floated.
   At fast_hot phases 2 and 3 then gave no step at some codes (2, 9, 13 and
   15) and a double step at others (5, 12 and 14), while phases 0 and 1
   stepped evenly (``sweep``, fast_hot, 1.5 GHz). The charge left on the
   floating node kept some units partly on. A small PMOS now ties every
   clear unit to vdd, where no channel can form.

2.10 Heavy inverter on the ramp
   With 2u/3u restoring inverters on the ramps, the lead delay grew by twice
   the ramp step itself, because the inverter output follows a slower input
   more slowly, and at slow_cold the pulse was lost from code 4 up. The
   ramp inverters are now light and trip low, and a restoring inverter
   follows each.

2.11 Pulse narrowed by every stage at slow_cold
   An inverter with a fanout of two takes 63 to 67 ps at slow_cold against
   28 to 31 ps at fast_hot. With the lead and trail joined in a NAND that
   was followed by two inverters, each stage narrowed the pulse by 40 to
   60 ps and ph was lost at code 8. Lead and trail now run as single edges
   down their own inverters and meet only in the NOR ahead of the output
   inverter.

2.12 Lead path one stage longer
   The NOR needs a falling lead and a rising trail, so the lead passed three
   inverters after its ramp and the trail two, and ph came out 7 points
   narrow at slow_cold with the stretch at code 4. The trail now starts on
   the rise of the opposite tap through one inverter, so both paths pass five
   stages. The widening is then the fixed code of 4 steps plus the skew
   between a rising and a falling tap.

2.13 Divider miscounts with heavier taps
   Doubling the tap inverters to 2u/4u, to drive the larger ramp switches,
   loaded the latch nodes so that the divider miscounted at slow_cold (lo
   widths of 38 to 58%). Each tap is now a buffer of the opposite latch node
   whose first inverter keeps the old 1u/2u size.

2.14 LO driver needs a wide ph at slow_cold (closed by 1.9)
   The first stage of the LO driver in the core (12u/5u into about 68 um of
   gate) is slow at slow_cold. Driven from the testbench with 32 ps ph edges
   at 1.5 GHz, ph pulses of 12 and 15% gave no lo pulse, 18% gave 13.1% with
   a 52 ps rise, and 21% gave 19.7% with 35 ps edges. Every code must
   therefore keep ph above about 20.5% at slow_cold, which caps the step
   there near 0.55 point. The same driver widens lo by about 1 point over ph
   at fast_hot and steepens the lo step at slow_cold by about 1.2 times at
   narrow pulses. The repair belongs in the core (a lighter first stage).

2.15 ph edges above 40 ps at slow_cold (open)
   The 6u/12u output inverter gives 48 ps edges on ph at slow_cold (32 ps
   at fast_hot), while lo stays within 35 to 37 ps. Two attempts were made
   on the held-code sweep circuit at slow_cold and 1.5 GHz. An 8u/16u output
   with an 18u/6u NOR gave 45 ps, but code 0 fell to 25.1% on phase 1. A
   5u/10u lead inverter with 18u NOR PMOS and a 7u output NMOS gave 49 ps
   and widened every phase by 2 points. Neither was kept.

2.16 Trim step lost under mismatch at slow_cold
   With 0.5/0.56 um units and a 3u/1.2u ramp inverter the units only began
   to invert near the trip point at slow_cold, so a few millivolts of
   threshold mismatch changed the step. In the range bench at slow_cold
   (10 samples, 1.5 GHz) phase 0 of sample 6 stepped 0.18 point against
   0.37 to 0.55 nominal, code 15 stayed at 27.0%, and the worst margin was
   -2.0 points. A 2u/1.2u inverter trips higher, where the units are
   inverted at every corner, and 0.5/0.4 um units bring the step back to
   about 0.5 point. The ramp resistors went from 0.5/1.2 um to 1/2.4 um to
   halve their mismatch. The steps are now 0.50 to 0.68 point at slow_cold
   and 0.23 to 0.29 point at fast_hot (means 0.54 and 0.25, ratio 2.2), and
   the largest step at slow_cold comes from the LO driver at codes 13 to 15
   (``sweep``, slow_cold and fast_hot, 1.5 GHz).

2.17 Trim range at slow_cold and 0.5 GHz (open)
   With the stretch at code 3 the range margin at slow_cold over 10 samples
   is 0.33 to 4.97 points at 1.5 GHz but -0.13 to 0.75 at 0.5 GHz (sample
   7), where the LO driver no longer narrows code 15. The untrimmed spread
   is about as wide as the range that 2.14 allows. At 1.5 GHz the code 0
   widths have a sigma of 1.0 to 1.4 points a phase and span 25.2 to 30.8%.
   An attempt with the stretch at code 2 cleared 0.5 GHz (worst margin 0.02
   point), but phase 1 of sample 2 then started at 24.8% and lost its lo
   pulse at code 15 at 1.5 GHz, so the run gave no figure. The stretch stays
   at code 3. A lighter LO driver input (2.14) or less spread in the phase
   generator is needed to close the row.

   The same holds at fast_hot, where the range is only 15 steps of about
   1.7 ps. In the range bench at fast_hot and 0.5 GHz (samples 1 to 5 of
   the mismatch set, the rest not run), code 0 gave 25.7 to 26.3% and code
   15 gave 24.4 to 25.03%, so one phase of sample 4 stayed above 25%.

2.18 No operating point in some mismatch samples
   Two of twenty range runs at slow_cold (sample 8 at both frequencies)
   stopped with "timestep too small" before the first time point, while the
   same sample with the earlier phase generator started. The held-code
   benches first set rshunt to 1 Tohm, and all twenty runs started. The
   option is now set for every run of the configuration.

2.19 Overlap at the switch threshold after trim (open)
   After the search the 50% widths at slow_cold lie within 1.25 points of
   25% in every one of ten samples, but neighbouring phases overlap at the
   switch threshold by 1.55 to 3.68 points (``trim``, slow_cold, 1.5 GHz,
   ten samples, extracted core). The switches conduct from about 0.50 V of
   a 1.08 V swing, so each lo pulse is wider at the threshold than at half
   supply by part of its two edges, and the search, which reads the 50%
   width, cannot see that. The skew between phases adds to it under
   mismatch. No repair was tried in this round. The candidates are a
   detector reference a little below VDD/4, which trims every phase a fixed
   amount narrower, and steeper lo edges at slow_cold (2.14). The nominal
   mixer runs keep 4.21 to 4.94 dB of gain with 0.5 to 1.8 points of this
   overlap (clean-clone sign-off run of commit dd11fcc). 2.20 shows that
   the skew between the falling edges, not the widening at the threshold,
   sets most of this overlap.

2.20 Fall-edge skew along the trail path (open)
   Once every width is trimmed to 25%, the gap from phase k to phase k+1 is
   the spacing of their falling edges less the width of phase k+1, and the
   four spacings add up to one period. The ``block_skew`` bench holds code 8
   on every phase of the whole circuit with the detector idle, follows each
   falling edge from its clk2x edge through every stage to lo at the switch
   threshold, and averages four periods. At slow_cold and 1.5 GHz over ten
   samples (extracted core), the fall spacings are off by 1.97 points rms,
   from -3.65 to +5.21 points. Sample 9 gives +2.54, -0.63, +1.74 and -3.65
   points, against +2.30, -1.06, +2.20 and -3.44 points read from the
   falling edges of the trim run, so the held-code bench reproduces the
   skew of the search run within 0.5 point. The widths at the threshold
   exceed the 50% widths by only 0.14 to 0.49 point in these samples.

   The share of the spacing-error variance taken by each stage, with its
   mean delay, is given below (same run, sizes before 2.23).

   ==============  ===============================  =========  =======
   Stage           Device that times the edge       Delay, ps  Share
   ==============  ===============================  =========  =======
   clock           clk driver, rise or fall         108        -1%
   latch           clocked PMOS writer, 4u          83         9%
   tap, first      1u NMOS                          93         20%
   tap, second     6u PMOS                          68         17%
   ramp driver     tx, 2u NMOS                      48         2%
   ramp            4u PMOS and rppd into 3 units    54         3%
   ramp inverter   2u NMOS on the ramp              63         7%
   restore         rc, 6u PMOS                      57         7%
   pulse gate      5u NMOS and 14u PMOS             62         14%
   output          12u PMOS                         47         2%
   LO driver       core, three stages               147        21%
   ==============  ===============================  =========  =======

   No single device sets the skew. The kit draws a 2 nm sigma length error
   on every transistor whatever its width, which moves the drive of a
   0.13 um device by about 1.5%, and the falling edge takes 830 ps from
   clk2x to lo at slow_cold, so a few picoseconds of skew per edge come
   from length alone. The first tap inverter adds the threshold mismatch of
   its 1u NMOS (about 11 mV), and its slow edge into the 9u of the second
   inverter carries that mismatch into the next stage as well. The LO
   driver of the core takes a fifth of the variance.

   Because the spacings add up to one period, the gaps add up to a period
   less the four widths at the threshold. With every 50% width trimmed to
   exactly 25% the threshold widths lie above 25%, so the worst gap is
   negative even without skew. The search trims each phase without knowing
   which spacing precedes it, so every width at the threshold must stay
   below 25% plus the worst spacing error. With the widths kept within 2
   points of 25% by the trim accuracy row, that error must stay above
   about -1.5 points (a 23% width plus 0.5 point of widening), against
   -3.65 points today. The skew must therefore come down to about a third,
   and the search must also end well below 25%. Sizing alone cut the skew
   only a little (2.21 to 2.23).

2.21 Heavier first tap inverter (attempt, not kept)
   The first tap inverters were raised from 1u/2u to 1.5u/3u, to cut the
   threshold mismatch of their NMOS, and the pulse gate NMOS from 5u to 7u.
   The added latch load broke the divider at slow_cold, as in 2.13. In
   sample 1 the latch edges came 9 to 102 ps after their clock edges
   instead of 81 to 84 ps, the fall spacing errors reached 75 points and
   some widths went negative (``block_skew``, slow_cold, 1.5 GHz, ten
   samples).

2.22 Lighter second tap inverter with a wider pulse gate (attempt, not kept)
   The second tap inverters were cut from 3u/6u to 2u/4u, so that the 1u
   NMOS of the first drives a lighter load, with the 7u pulse gate NMOS of
   2.21. The tap stages then took 22% of the variance instead of 37%, but
   every pulse came out about 5 points narrower (50% widths of 14.5 to
   23.9% at code 8) and the LO driver, which narrows short pulses further
   at slow_cold (2.14), took 41%. The spacing errors grew to 2.36 points
   rms, from -4.28 to +6.56 points (``block_skew``, slow_cold, 1.5 GHz, ten
   samples).

2.23 Lighter second tap inverter (attempt, kept)
   The second tap inverters alone were cut from 3u/6u to 2u/4u, with the
   pulse gate NMOS back at 5u. The tap stages then take 81 and 65 ps
   instead of 93 and 68 ps, and the fall spacing errors drop to 1.89 points
   rms, from -3.26 to +4.81 points (``block_skew``, slow_cold, 1.5 GHz, ten
   samples, code 8). The worst negative error of a sample improved in four
   of the ten samples, by up to 0.52 point (sample 9), and worsened by at
   most 0.15 point in the other six. The 50% widths came out 0.7 point
   narrower. That is far from the third that 2.20 asks for, so
   the row stays open.

   Held at code 0 the same samples give 1.56 points rms, from -3.04 to
   +3.53 points, with the same pattern in each sample. The pulse gate and
   the LO driver end a narrow pulse earlier, by about 1.4 ps per point of
   width at code 8 (correlation 0.88 over the forty phases), so at a fixed
   code the spread of the widths adds to the fall skew. After the search
   the widths are close to equal and that part shrinks.

   The other properties of the phase generator were run again on this
   design, with the results below. The earlier figures come from the
   clean-clone sign-off run of commit dd11fcc, and the code 0 widths from
   2.17.

   ==================================  =============  ==============  ==============
   Property                            Bench          Before          After
   ==================================  =============  ==============  ==============
   Largest step, fast_hot, 1.5 GHz     sweep          0.287 point     0.301 point
   Smallest step, fast_hot, 1.5 GHz    sweep          not recorded    0.227 point
   Code 0 widths, fast_hot             sweep          not recorded    27.5 to 27.6%
   Code 15 widths, fast_hot            sweep          not recorded    23.7 to 23.8%
   Range margin, slow_cold, 1.5 GHz    range, 10      -1.11 to 4.21   -0.22 to 4.90
   Range margin, slow_cold, 0.5 GHz    range, 10      -0.17 to 0.84   -0.06 to 0.94
   Code 0 widths, slow_cold, 1.5 GHz   range, 10      25.2 to 30.8%   24.8 to 30.7%
   Latch states in order, 3 corners    divider_start  4, 4, 4         4, 4, 4
   Level starts, tt, slow, fast        divider_start  0, 1, 4         0, 1, 4
   ==================================  =============  ==============  ==============

   Every step at fast_hot is positive, so the width stays monotonic, and
   every code from 0 to 15 gives a pulse there. At slow_cold only codes 0
   and 15 were run. The range margin rose in every sample, by 0.5 to 1.6
   points at 1.5 GHz, because code 15 now ends narrower, but the row
   trim_range is still missed in sample 6 at 1.5 GHz and in samples 6 and
   7 at 0.5 GHz (2.17). The ph and lo edges and the supply power were not
   simulated again. The stages that drive ph and lo are unchanged, and the
   change only removes capacitance.

2.24 Untrimmed edges timed from shared windows (attempt, not kept)
   The end of every pulse now comes from one shared window per pair of
   phases, and only the pulse gate and the LO driver of a phase lie on that
   edge. The even phases run while clk is high and the odd ones while clkb
   is high. A shared copy of the trim ramp at code 5 starts on the fall of
   clk (clkb for the odd pair), and its trip pulls the pair's end node low
   through one inverter and a NAND. The start of a pulse comes from a
   per-phase trim ramp started one inverter after the rise of the same
   clock, so both edges pass one ramp and the same number of gates. The
   master enables the even phases and the slave the odd ones, through a
   series PMOS and the reset of the phase ramp, and a set-reset latch per
   phase holds ph low from the start until the end node falls. The phase
   generator has 224 devices, against 212 for the previous phase stages
   with the same divider.

   The stages on the falling edge and their delays are given below for ten
   samples at fast_hot, 1.5 GHz, code 8 (``block_skew``, extracted core of
   the new LO driver, run build/runs/edges_skew_fh10_split). The share is
   the part of the spacing-error variance that each stage's
   phase-to-phase difference carries.

   ==========  =====================================  ==========  =====
   Stage       Nodes                                  Delay, ps   Share
   ==========  =====================================  ==========  =====
   clock       clk2x to clk or clkb, shared           58          28%
   ramp        clk fall to the ramp inverter, shared  78          19%
   window      ramp inverter to end, shared           60          19%
   gate        end to ph, per phase                   33          10%
   LO driver   ph to lo at the switch threshold       72          23%
   ==========  =====================================  ==========  =====

   The fall spacing errors are 0.35 point rms, from -0.87 to +0.87 point.
   The enable margins are at least 51.5 ps before the start clock falls
   and 52.1 ps after it rises. At tt and 1.5 GHz without mismatch the
   errors are within 0.07 point and the margins are 25.2 and 69.5 ps, and
   at fast_hot within 0.09 point with 57.3 and 54.9 ps (runs
   build/runs/edges_skew_tt and build/runs/edges_skew_fh). The clk input
   inverter sets clk against clkb, and its PMOS was sized to 6.6u so that
   the nominal spacing error of the pairs stays within 0.1 point.

   With the pulse gate's 12u PMOS drawn as one instance, the same samples
   gave 0.44 point rms, from -1.03 to +0.83 point, with 27% of the
   variance in the gate and 38% in the LO driver (run
   build/runs/edges_skew_fh10). The kit draws one length error for each
   instance, and three 4u instances cut the gate's part of the spacing
   error from 0.18 to 0.09 point rms. Splitting the clock drivers, the ramp
   PMOS and the window devices of the shared path the same way gave 0.34
   point rms, from -0.84 to +0.58 point, which ten samples cannot tell
   from 0.35, so those splits were not kept (run
   build/runs/edges_skew_fh10_split2).

   At slow_cold and 1.5 GHz the circuit gives no pulse that the bench can
   measure, in all ten samples (run build/runs/edges_skew_sc). Without
   mismatch at code 0 (the scratch deck of 2.25, build/dev/out/fin_sc_0),
   the shared ramp crosses half supply 81 ps after the fall of clk, its
   inverter falls at 141 ps and the end node at 249 ps, while the window
   reopens two stages after the next rise of clk, at 283 ps. The end node
   is low for about 35 ps and reaches only 0.22 V, so the phase latches
   are not cleared. The enable of the next even phase also falls 35 ps
   after the start clock, because it follows the slow rising edge of the
   divider's hold. The close path needs about 1.5 quarter periods at
   slow_cold, so the structure needs a ramp and window gates that close
   well inside a quarter period there, or a reopening timed from the
   close. The rows trim_accuracy, trim_range, trim_step and the
   whole-circuit rows at slow_cold cannot pass with this phase generator.

   The other properties, all on the extracted core of the new LO driver,
   are given below, with their run folders under build/runs. The range
   runs hold ten samples each.

   ==================================  ===========================  ================================
   Property                            Run                          Result
   ==================================  ===========================  ================================
   Step, fast_hot, 1.5 GHz             sweep, edges_sweep_fh        0.324 to 0.376 point, mean 0.350
   Code 0 widths, fast_hot             sweep, edges_sweep_fh        29.90 to 30.29%
   Code 15 widths, fast_hot            sweep, edges_sweep_fh        24.64 to 25.05%
   Step, slow_cold, 1.5 GHz            sweep, edges_sweep_sc        no pulses, no figure
   Range margin, slow_cold, 1.5 GHz    range, edges_range_sc        no pulses, no figure
   Range margin, slow_cold, 0.5 GHz    range, edges_range_sc05      -0.76 to +0.07 points
   Code 0 widths, slow_cold, 0.5 GHz   range, edges_range_sc05      27.79 to 28.77%
   Code 15 widths, slow_cold, 0.5 GHz  range, edges_range_sc05      24.51 to 25.76%
   Phase generator current, tt         block_phasegen, edges_pg_tt  6.08 mA (3.68 mA before)
   ==================================  ===========================  ================================

   The divider still leaves every latch and level start in order with these
   phase stages, at tt and fast_hot (``divider_start``, runs
   build/runs/edges_divstart_tt and build/runs/edges_divstart_fh). Its
   master rises 98 ps and falls 39 ps after the clock at tt, and the
   enables follow the slower edge on one side.

   Code 15 leaves two phases above 25% at fast_hot, and nine of ten
   samples at slow_cold and 0.5 GHz, because the widening holds about 16
   steps. The phase generator now draws 2.4 mA more at tt, so the whole
   circuit would reach about 11.7 mW against the 12 mW limit. The mixer
   bench was not run.

2.25 Timing of the shared windows (attempts, not kept)
   Several ways of opening and closing the shared windows were tried on the
   phase generator with the core and baseband, at codes 0 and 15 and 1.5
   GHz at the three corners, with internal nodes saved (a copy of
   ``block_phasegen``, scratch folder build/dev). A window reopened by the
   reset of its own ramp opened after the earliest start, because the ramp
   inverter is slow to rise, and clipped the low codes at tt. Start and
   stop clocks stretched by a NOR gate gave the slow_cold ramps more time,
   but the NOR outputs reached only 0.6 to 0.75 V at slow_cold. A
   self-timed low pulse on the end node, from a gate and a weak inverter,
   was too shallow to reset the phase latches. Enables built as a NAND of
   both latch sides, so that both edges follow the writers, loaded the
   divider so much that it lost its period at slow_cold. A second shared
   ramp at code 0 that opens the window kept its output low too long and
   held the window open through the close. A keep pulse that holds the
   window shut for two stages after each trip (an and-or-invert end gate)
   kept tt and fast_hot within 0.13 point of nominal spacing, but at
   slow_cold the phase ramps then reached only 0.55 to 0.7 V, because the
   1u/2u enable inverter that drives the ramp's 12u series PMOS switches
   too slowly inside a quarter period, and no pulse came out.

2.26 Timing of the shared windows at slow_cold (attempts, not kept)
   The phase generator of 2.24 is unchanged. Several end paths and phase
   latches were tried on a copy of ``block_phasegen`` that saves internal
   nodes (schematic core, no mismatch, codes 0 and 15, scratch folder
   build/dev/e2, one deck and one output per tag). None gave four pulses
   at slow_cold and 1.5 GHz.

   At slow_cold and 1.5 GHz the two edges of a code 0 pulse were timed as
   below on tag p_slow_cold, which has the phase latch of attempt D and
   the enables of attempt E. The start runs from the rise of clk to the
   fall of ph, and the end from the fall of clk to the rise of ph.

   ==========================================  ==========
   Stage at slow_cold, 1.5 GHz, code 0          Delay, ps
   ==========================================  ==========
   start clock inverter                        25
   phase ramp, start clock to set              138
   set to hold                                 77
   hold to ph (pulse gate)                     70
   shared ramp, clk to late                    128 to 146
   late to end (window)                        90
   end to ph                                   40
   ==========================================  ==========

   The shared ramp charges only while clk is low and is emptied when clk
   rises, so it must trip within 167 ps. That bounds the end at about 260
   to 275 ps after the fall of clk, while the start needs about 310 ps
   after the rise. The ph pulse at code 0 is then at most about 130 ps
   (19.5%), and the code 15 ramps have not tripped when their start clock
   rises. A larger end code or a heavier load on late moves the trip past
   the rise of clk, where the reset cuts it. Every attempt below fails on
   one side of this budget.

   The attempts and their results are given below.

   ============  ===============================================  ====================================================
   Tags          Change                                           Result
   ============  ===============================================  ====================================================
   a, f          end pulse from wb and a three-stage delay of     slow_cold, no pulse. late recovers only about
                 wb, reopening timed from the close               100 ps after the rise of clk, so wb is not low
                                                                  long enough to rearm the delay
   h, i          a latch set by the trip disables and empties     tt 30.8 to 31.2% at code 0 and 25.4 to 26.0% at
                 the shared ramp, cleared while clk is high       code 15, fast_hot 30.2 to 30.6% and 25.1 to
                                                                  25.4%. slow_cold, no pulse. The set input on late
                                                                  moves the trip to 163 to 170 ps and end stays low
                                                                  for 210 to 260 ps, so every other trip is lost
   r, s, t, u    shared ramp started by a pulse at the fall of    slow_cold, no pulse. The start pulse, the ramp,
                 clk (the rise of clkin from s on) and run until  the trip and the recovery need about 370 ps,
                 its own trip, independent of the rise of clk     against 333 ps of clk period
   o, p          phase latch set by a short pulse on the fall     clears without waiting for the ramp reset. tt and
                 of set and cleared by end alone (attempt D)      fast_hot keep their pulses, nominal spacing within
                                                                  0.14 point
   m, p          enables from the falling edge of the other       opening margin at slow_cold 18 to 26 ps on tag p
                 master node through two inverters (attempt E)    (2.24: 35 ps late), closing margin 245 to 260 ps
   v5            two more stages before the window reopens        slow_cold, code 0 gives 30.0 and 30.8% on the
                                                                  even phases and no pulse on the odd ones. The
                                                                  close is then timed by the window (231 ps) rather
                                                                  than the ramp, and the trim spans only 1.3 to 1.5
                                                                  points at 0.5 GHz
   y5, z5, q1    reopening delayed on its falling edge only,      reopens 200 ps or more after the rise of clk at
                 by a NAND of two taps or a weak window           tt and clips code 0 at 0.5 GHz
                 inverter (also q1.5)
   r4            D, E, code 5 end ramp, 16u window NMOS and       end falls fully at slow_cold (149 ps low), but ph
                 8u wb PMOS                                       is only 11 to 15% wide at code 0
   c1            D, code 5 end ramp, 5u reset device in the       see the next table
                 shared ramp inverter, r4
   k4            c1 with a 4u NMOS in every ramp inverter         tt 28.2 to 28.3% at code 0 and 22.8 to 23.0% at
                                                                  code 15, fast_hot 27.6 to 27.9% and 23.6 to
                                                                  24.0%. slow_cold, no pulse, because the shared
                                                                  copy still crosses half supply 167 ps after the
                                                                  fall of clk
   ============  ===============================================  ====================================================

   Tag c1 was also run through ``block_phasegen`` with the block swapped
   in for the run and restored afterwards (runs build/runs/edges_c1_pg_tt,
   build/runs/edges_c1_pg_slow_cold and build/runs/edges_c1_pg_fast_hot).
   The 0.5 GHz figures come from the scratch tags c1h_slow_cold, c1h_tt
   and c1h_fast_hot. The widths are those of lo at 50%.

   ===========================  ===============  ===============  ================
   Property                     slow_cold        tt               fast_hot
   ===========================  ===============  ===============  ================
   Code 0 widths, 1.5 GHz       no pulse         30.41 to 30.56%  29.98 to 30.37%
   Code 15 widths, 1.5 GHz      no pulse         22.73 to 22.82%  23.52 to 23.93%
   Code 0 widths, 0.5 GHz       27.55 to 27.95%  27.03 to 27.14%  26.75 to 26.87%
   Code 15 widths, 0.5 GHz      23.54 to 23.77%  24.25 to 24.29%  24.52 to 24.64%
   Phase generator current      no pulse         6.65 to 6.76 mA  8.08 to 8.19 mA
   ===========================  ===============  ===============  ================

   c1 puts code 15 below 25% at every corner and fLO shown and keeps
   code 0 above it, but it draws about 0.6 mA more than the block of 2.24
   at tt (6.08 mA, run build/runs/edges_pg_tt) and still gives no pulse at
   slow_cold and 1.5 GHz, so it was not kept. The pulse latch and the
   two-stage enables account for most of the extra current. With the
   phase generator of 2.24 the mixer bench at tt and 1.5 GHz gives
   11.69 mW, a gain of 4.49 dB, 20.7 MHz of bandwidth and 33.1 dB of 2fLO
   rejection (run build/runs/edges_mixer_tt), so the 0.7 mW that c1 adds
   would exceed the 12 mW limit.

   The ramp inverter is the slow part of every ramp at slow_cold. The
   output of a phase ramp crosses half supply only when va has reached
   about 0.91 V of 1.08 V (tag l_slow_cold), and that of the shared copy
   at about 0.92 V of 1.2 V at tt (tag f_tt), where the charge curve is
   already flat. Two inverters after the ramp inverter, so that it drives
   only a 0.5u/1u gate, did not help (tags b1 and b2). The buffered output
   of the shared copy crossed half supply 264 ps after the fall of clk at
   slow_cold, against 146 ps without the buffer (tag r4), and tt lost its
   pulses as well.

   The start path has to lose about 60 ps at slow_cold, or the shared ramp
   has to keep charging past the rise of clk. The first needs a ramp
   inverter that switches lower on the charge curve at slow_cold, which
   the ramp's own notes trade against the unit step mismatch, and a latch
   without a series device on its set side. The second needs a shared
   ramp whose start, trip and recovery fit in one clk period at slow_cold.
   Tags r to u, with a 2u pull-up on late during recovery, needed about
   370 ps. block_skew, range and sweep were not run on any of these
   attempts.

2.27 Trim step raised for the lighter LO driver (kept)
   With the shared windows of 2.24 to 2.26 giving no pulse at slow_cold,
   the phase stages of 2.23 were kept with the divider of 5.1, and the
   trim was set for the LO driver of 1.9, which passes ph pulses down to
   about 12 to 15% at slow_cold. The larger trim units and the wider
   pulses that this allows made the ramps slower to empty, so the reset
   NMOS of both ramps went from 1.5u to 3u. Each variant below was run on
   ``range`` at slow_cold over the ten samples of the mismatch set at 1.5
   and 0.5 GHz, on the extracted core with the driver of 1.9.

   ================  =========  =======  ==========================  ============================
   Run               Unit L     Stretch  Margin at 1.5 GHz, points   Margin at 0.5 GHz, points
   ================  =========  =======  ==========================  ============================
   fb_range_sc       0.40 um    3        -1.22 to +2.42              -0.35 to +0.45
   fb_range_sc2      0.60 um    3        no lo pulse at code 15 (2)  +0.17 to +1.04
   fb_range_sc3      0.50 um    3        +0.10 to +3.57              -0.27 to +0.56
   fb_range_sc4      0.55 um    2        no lo pulse at code 15 (2)  +0.17 to +1.02
   fb_range_B        0.53 um    2        no lo pulse at code 15 (2)  +0.07 to +0.91
   fb_range_C        0.50 um    1        no lo pulse at code 15 (2)  +0.12 to +0.95
   fb_range_A        0.50 um    2        +0.81 to +4.20              -0.08 to +0.75
   ================  =========  =======  ==========================  ============================

   The number in brackets is the number of samples in which a phase lost
   its lo pulse at code 15, so the run gave no figure. The driver of 1.9
   removed the code-0 end of the miss (every code-0 width is now above
   26.5% at 1.5 GHz), and the code-15 end is now bounded from both sides.
   At 1.5 GHz the step varies so much between samples at slow_cold that
   the narrowest code-15 pulse (about 12% in fb_range_sc4, against 23% in
   the widest phase of the same set) is lost once the mean step passes
   about 0.65 point. At 0.5 GHz the untrimmed widening grows from about 40
   ps to about 50 ps while the range stays near 57 ps, so the code-15 end
   needs a larger step. Variant A was kept. It meets trim_range at 1.5 GHz
   and misses it at 0.5 GHz by 0.08 point in one phase of sample 7. Closing
   the 0.5 GHz end needs less step spread under mismatch or a widening
   that does not grow at low fLO, and this cell gives neither.

   With variant A the step at slow_cold and 1.5 GHz is 0.62 to 0.82 point
   (mean 0.67, largest 1.22 times the mean, ``sweep``, run lead_sweep_sc),
   and code 0 gives 30.8 to 31.1% and code 15 gives 20.5 to 21.2% without
   mismatch. At fast_hot the largest step is 0.38 point and the mean 0.33
   (clean-clone sign-off run of commit 82c1ae6). The trim bench at
   slow_cold (run lead_trim_sc, ten samples) gives a width error of 0.25 to
   1.28 points after the search, an untrimmed error of 5.9 to 7.9 points, a
   gain of 3.44 to 5.26 dB and a clearance of -1.46 to -3.72 points, and no
   sample raises cal_error. The mixer at tt and 1.5 GHz draws 8.98 mW (run
   lead_mixer_tt).

2.28 Status of 2.14, 2.17, 2.19 and 2.20
   The LO driver of 1.9 passes ph pulses down to about 12 to 15% at
   slow_cold, which closes 2.14, and with the trim of 2.27 the code-0 end
   of the range is met in every sample, which closes the code-0 part of
   2.17. The code-15 end at 0.5 GHz stays open (2.27). The phase stages
   are those of 2.23, so the fall skew of 2.20 and the overlap of 2.19
   are unchanged in kind: the trim bench gives a clearance of -1.46 to
   -3.72 points (run lead_trim_sc). The shared windows of 2.24 gave 0.35
   point rms of fall-spacing error at fast_hot, which shows that retiming
   reaches the skew target where its timing fits, but no variant fitted
   the ramp delays into a quarter period at slow_cold and 1.5 GHz (2.26).

2.29 Clearance budget after trim (open)
   After the search the gap from phase k to phase k+1 at the switch
   threshold is 25 points less the threshold width of phase k+1, plus the
   spacing error e_k of their falling edges. The threshold width is the 50%
   width plus its two edges above the threshold, 0.14 to 0.49 point at
   slow_cold (2.20). The search leaves the 50% width a uniform fraction of
   a step below its target, so with the step of 2.27 (mean 0.67 point) and
   a comparator offset of 3.1 mV rms (0.29 point) the trimmed widths spread
   by about 0.34 point rms around the target less half a step. The worst of
   40 values in ten samples lies about 2.2 sigma from the mean. The trim
   accuracy row then needs the target at least 23 + 0.33 + 2.2 x 0.34 =
   24.1%, and the clearance row needs 25 - (target - 0.33 + threshold
   widening) - 2.2 x sqrt(0.34^2 + sigma_e^2) at or above 0. With the
   target at 24.1% this leaves 1.23 points less the threshold widening for
   2.2 sigma of the gap, so the spacing error may reach about 0.36 point rms
   where the widening is 0.14 point and almost nothing where it is 0.49
   point. A slicer that reads the conduction window does not help, because
   the accuracy row judges the 50% width. Both rows can hold together only
   with the falling edges calibrated to about 0.3 point rms, below the 0.65
   point that retiming aims at, and the present phase stages give 0.66 to
   2.35 points rms in the trim samples (clean-clone sign-off run of commit
   82c1ae6). No reference below VDD/4 was tried, because by this budget it
   trades the clearance row for the accuracy row point for point.

3. Detector
-----------

3.1 Comparator kickback on the averagers
   A bare PMOS StrongARM with about 4 um2 of input pair, needed for its
   offset, pulled both inputs down by about 0.35 V at each reset. A newly
   selected phase had not yet built up the same error, so decisions after a
   change of sel came out wrong (0111 and 1111 where 0101 and 1010 were due).
   A static PMOS preamplifier now sits ahead of the StrongARM, and the
   reference sees a full copy of the averager and mux network.

3.2 Slicer delay mismatch
   The four-stage slicer gave an offset sigma of about 3.6 mV from its own
   delay mismatch, which grows with total delay. The slicer is now a NAND and
   one inverter with a wide first stage, which gives about 1.65 mV.

3.3 Charge sharing when sel changes
   The comparator fired one clk_cal cycle after sel moved. Charge shared
   between C2 and the comparator input left 8 to 9% of the difference
   between the two phases at that instant (0.7 point for the 8-point
   difference of calcheck, about 0.1 point between phases of a normal search).
   The comparator is now clocked only in decision cycles, through the logic's
   strobe output, and every decision follows a counted wait of three
   cycles (two since 3.11) after sel moves. With C2 at 0.22 pF the newly
   selected average first drops by about 5% of the difference (a
   comparator input near 12 fF, so C2 is about 18 times larger). On ``block_detector`` at tt, after a 4-point step
   between the two phases, the error at the comparator inputs is -0.32 point
   one cycle after the move and -0.13 point at the decision. About half of
   it sits on the reference, which the preamplifier's common tail kicks when
   the sense node jumps, and which recovers with the slow pole of its copy of
   the averager.

3.4 Second averager section not R x10, C /10
   With C2 at a tenth of C1 (74 fF) the comparator input (about 20 fF) took
   too large a share on a sel change. C2 is 0.22 pF with R2 at 3.4 times R1,
   which gives a slow pole near 7 ns that still settles in 40 ns.

3.5 Offset bench too slow for CI
   The first offset bench ramped the width over 4 points in 300 ns, about
   125 CPU-seconds a run, or 190 CPU-minutes for 90 runs. The ramp now spans
   3.2 points from 40 ns and takes about 230 ns.

3.6 Search too long for the whole-circuit benches
   The search took 70 cycles of a 200 MHz clk_cal (350 ns) after a 100 ns
   reset, and whole-circuit runs during the search cost about 4.5
   CPU-seconds per simulated ns. The averagers are now two 2 ns sections
   (slow pole about 4.6 ns on ``block_detector``), clk_cal runs at 500 MHz
   and reset is 30 ns. Each phase takes its next trial bit as soon as it is
   decided, so its averager settles for 29 ns while the other three phases
   are compared, and only the first trial bit has its own wait. The search
   takes 73 cycles (146 ns) from reset release to done, 58 cycles since
   3.11 and 40 since 3.12.

3.7 First trial bit not settled
   With ten cycles before the first decision, the average of a phase that
   had stepped by 4 points was still 0.13 point wide of its final value
   17 ns after the step (``block_detector``, tt). The first trial moves a
   phase by 8 steps, up to 8 points at slow_cold, which would have left
   about 0.26 point. The first decision now waits eleven cycles (23 ns),
   eight since 3.12.

3.8 Decision late in the low half of clk_cal
   The comparator evaluates in the low half of clk_cal, so that strobe,
   which moves just after a rising edge, gates it without a runt pulse. At
   500 MHz that half is 1 ns, and dec followed the falling edge by 568 ps at
   tt with a 4-point input (``block_detector``). The logic now reads dec one
   cycle later, while the latch holds it and sel has already moved on, which
   gives the comparator 1.5 cycles at no cost in search time.

3.9 Comparator kickback held over between decisions (open)
   Fired at every cycle of a 500 MHz clk_cal, the comparator kept part of
   each decision for the next one. Each evaluation kicks the preamplifier
   outputs by about 250 mV in common mode, and those 45 kOhm nodes recover
   with about 2.4 ns. In one of 30 samples at tt the offset bench then held
   dec high for 36 ns while the input fell 10 mV below the trip, and the run
   gave no figure (``offset``, tt, 30 samples, firing every cycle). Firing
   every second cycle, the trips of every sample moved in steps of two
   firing periods. The search fired once every three cycles (6 ns, 3.11),
   where about 8% of the kick is left, and fires once every two cycles (4
   ns, 3.12) since, where about 19% is left. The offset bench fires at the
   same rate as the search. A preamplifier with a lower load resistance at a higher
   current would recover within one cycle and is not built yet.

3.10 Offset bench over its CPU budget (open)
   One offset run is budgeted at 30 CPU-seconds. The detector alone costs
   about 0.86 CPU-seconds per simulated ns with a 1.5 GHz LO at tt, so the
   budget holds about 35 ns, and two trips resolved to 3 mV with a decision
   every 8 ns need more than 100 ns. Attempts, all at tt on one thread:

   - 100 ns (20 ns settling, two 40 ns ramps, firing every cycle): about
     75 CPU-seconds a run.
   - 55 ns (averager started at the first width by ``.ic``, two 25.5 ns
     ramps, firing every cycle): about 50 CPU-seconds a run, trips in 3 mV
     steps, and one sample of 30 without a figure (3.9).
   - 132 ns (two 64 ns ramps over 2 points, firing every fourth cycle as in
     the search, 3 mV a step): 95 CPU-seconds a run on average over 30
     samples at tt (2,861 CPU-seconds), sigma 2.47 mV.
   - 100 ns (two 48 ns ramps over 2 points, firing every third cycle as the
     search now does, 3 mV a step, reltol 1e-3 as in every other deck): 37
     CPU-seconds a run on average over 10 samples at tt (two runs at a
     time), sigma 1.58 mV over those ten. The deck's own reltol of 1e-4
     (4.4) was the larger part of the saving. At 1e-3 on the 132 ns deck
     the same ten samples moved by at most one 3 mV step and their mean by
     0.45 mV, and the row reads the sigma. In the sign-off run of commit
     597aa27, two of the 90 runs gave no figure (tt sample 25, slow_cold
     sample 19). Their last decision came after the end of the down ramp,
     because the lag of the average, now 2.5 to 4 mV, and at slow_cold
     about 4.8 mV of widening in the slicer had used up the 2-point span.
   - 124 ns (two 60 ns ramps over 3 points, firing every third cycle, 3.6
     mV a step): every one of the 90 runs gives a figure, with sigma 2.79,
     2.91 and 2.48 mV at tt, slow_cold and fast_hot, and 40.5 CPU-seconds
     a run on average (``signoff sim`` of the offset set, eight runs at a
     time).
   - 84 ns (two 40 ns ramps over 4 points, firing every second cycle as the
     search does since 3.12, 4.8 mV a step): every one of the 90 runs gives
     a figure, with sigma 3.05, 2.94 and 2.53 mV at tt, slow_cold and
     fast_hot. The offsets span -7.2 to +10.6 mV and the lag 6.0 to 10.8
     mV, which leaves at least 7 mV of the span at each end. The coarser
     step adds about 1 mV rms to each trip. One run took 30.6 CPU-seconds
     at tt alone and 34 to 52 s of wall time with ten runs on the eight
     cores (``signoff sim`` of the offset set on the working tree after
     commit 525b009). The budget of 30 is still missed.

3.11 Wait after a change of sel cut to two cycles
   With a wait of three cycles after every change of sel, done came 146 ns
   after reset release, and each of the 18 whole-circuit runs of a
   sign-off carried the search (mixer 320 ns, trim 190 ns), which put CI
   near 90 minutes. The charge that a change of sel shares has fallen to
   about -0.32 point one cycle after a 4-point step and keeps falling with
   the slow pole (3.3), and in a normal search neighbouring phases differ
   by a point or two. The wait is now two cycles, so a decision comes every
   three cycles and the search takes 58 cycles (116 ns). Each phase still
   has 22 ns between its trial bit and its next decision. Runs on the new
   logic: calcheck 4 of 4 (tt, 80 ns, 490 CPU-seconds), and the trim
   bench at slow_cold on samples 1 and 2 gives width errors of 0.33 and
   0.39 point (752 CPU-seconds a run, 160 ns). The offset bench fires at
   the new rate (3.10).

3.12 Wait after a change of sel cut to one cycle, first settle to eight
   With a decision every three cycles the search still took 116 ns of
   every mixer and trim run, and the 17 searches of a sign-off cost about
   half of its run time (4.8). The wait after a change of sel is now one
   cycle, so a decision comes every second cycle, 3 ns after sel moves,
   and each phase has 13 ns between its trial bit and its next decision.
   The averager's step response (two sections of 2 ns, poles at 0.95 and
   4.4 ns) leaves 6.7% of a trial change after 13 ns. At bit 2, whose
   trial moves the width by four steps, that is 0.27 step. The first
   decision waits eight cycles (17 ns) after the first trial bit, which
   leaves 2.7% of its eight steps, or 0.22 step, about the same. A wrong
   decision moves the result by no more than the error that caused it, so
   the worst error of the search grows by about a quarter of a step. The
   largest step at slow_cold and 1.5 GHz is 0.53 point (sweep, ``signoff
   sim`` on commit e1bf560), so that is about 0.14 point, inside the 0.3
   point line of the trim budget. The charge of a change of sel was -0.32 point one cycle
   after a 4-point step (3.3). At 1.5 cycles it is estimated near -0.25
   point, or 0.1 point between neighbouring phases of a normal search.
   ``block_detector`` was not run at the new timing.

   The search now ends at the 41st rising edge of clk_cal after reset
   release (82 ns), which comes at 111 ns into a run (Icarus run of the
   logic with dec held low). The benches were shortened to match (mixer 254 ns, trim 124 ns),
   and cal_done now reads done at tswitch, before the retune. Runs on the
   new logic, ``signoff sim`` on the working tree after commit 525b009:

   - calcheck at tt, 4 of 4.
   - trim at slow_cold over its ten samples, width errors of 0.20 to 1.28
     points (1.20 before) and clearance of -3.34 to -1.34 points, as
     before.
   - mixer at tt and 1.5 GHz, 4.67 dB, 20.3 MHz, 33.3 dB of 2fLO
     rejection and 8.77 mW, with codes 12, 10, 11 and 10, the codes that
     the trim bench finds at tt.

   In the clean-clone sign-off run of commit e1bf560 the trim accuracy is
   0.20 to 1.20 points over the ten samples and calcheck reads 4 of 4.

3.13 Reset release not synchronised to clk_cal
   Every flop of piestack_cal was reset straight from rst_n and released
   with it, while the constraints treated rst_n as a synchronous input. A
   release within tens of picoseconds of a clk_cal edge could let the state
   leave its first state while the wait count was still held in reset, so
   the first decision came about 3 ns after trial bit 3, with the averager
   at about 37% of its step. rst_n now clears two synchroniser flops on
   clk_cal, whose output resets every other flop, and the flow gives rst_n
   a false path to those two flops alone and times the synchronised reset
   with recovery and removal checks. The search ends 2 edges later for the
   synchroniser. In ``signoff sim`` of the flow on commit f3e4a07 the
   recovery slack is 0.63 ns at slow and the removal slack 0.18 ns at fast.

3.14 done raised on a phase that cannot reach 25%
   With the divider started from a level state, two phases stayed dead, and
   the search read them wide and narrow throughout, ended at codes 1, 15, 1
   and 15 and raised done (5.1). The search never compared code 0, so a
   phase narrow at every code ended at code 1 like a phase whose 25% point
   lies between codes 0 and 1. Every phase is now compared at code 0 on the
   average settled under reset before it takes trial bit 3, which replaces
   the first settle at the cost of one cycle (doc/logic.rst section 4). A
   phase still wide at code 15, or narrow at every trial and at code 0,
   raises cal_error, done stays low, and a phase narrow at code 0 keeps code
   0. calcheck at tt on the new timing reads 4 of 4 (``signoff sim`` on the
   files of commit f3e4a07, 51 ns, 204 CPU-seconds).

4. Benches
----------

4.1 Transient run twice in batch mode
   A deck with a ``.tran`` card and ``run`` in its ``.control`` block ran the
   transient again after the control block, and the second run failed the
   ``param=`` measures, which voided the run. Every deck now ends its control
   block with ``quit``, and quotes ``param='...'`` expressions.

4.2 Comparisons read as redirects
   In a ``.control`` block ``let x = v(a)[n] > half`` failed with "ambiguous
   output redirect", because ngspice takes ``>`` there as a redirect. The
   decks compare with ``gt``.

4.3 File names built from a loop variable
   ``wrdata code$code.dat`` failed because ngspice read ``code.dat`` as the
   variable name. The held-code decks write ``code0`` to ``code15`` without
   an extension.

4.4 Whole circuit slower than planned
   The first whole-circuit run at reltol 1e-4 took 5.3 CPU-seconds per
   simulated ns at 1.5 GHz, against 1.2 in the plan, and a mixer run would
   have taken about an hour. The cost is spread over every PSP device, so the
   20 output buffers of the logic alone take about a quarter of it. The
   whole-circuit decks now run at the default reltol of 1e-3 (about 2.3 s per
   ns), and the two mixer tones start together, which saves 120 ns a run.
   The offset bench kept reltol 1e-4 at first, because the default moved
   its nominal offset by 3 mV, one step of its ramp. It now runs at the
   default as well (3.10).

4.5 Codes from 1.5 GHz wrong at 1.0 GHz with the first phase generator
   With the first phase generator, whose widening was not a fixed time, the
   mixer calibrated at 1.5 GHz and then run at 1.0 GHz at tt read widths of
   28.4 to 29.2% and a gain of 1.13 dB (mixer, tt, flo 1.0 GHz, schematic).
   The ratiometric stretch of 2.4 fixes the cause.

4.6 Untrimmed widths read at the retuned LO's period
   Once the trim bench calibrated at 1.5 GHz and retuned to the LO under
   test, its first 0.5 GHz set printed untrimmed errors near 16 points,
   because the widths under reset, taken at the 1.5 GHz clock, were read
   against the 0.5 GHz period (``make trim-0g5``). The deck now prints
   fcal_hz, and each window is read at its own clock's period, which gives
   the same untrimmed figures as the 1.5 GHz set for the same samples.

4.7 Trim buffer cells an eighth of every whole-circuit run
   Every PSP device costs about the same at every time point, and the 16
   kit buffer cells on the trim lines added 64 devices to about 440. In
   the benches the trim lines now come from their bridges through 2 kOhm,
   the on-resistance of the buffer's output stage, while the five control
   lines keep their buffer cells. The mixer at tt and 1.5 GHz then took
   1,955 instead of 2,211 CPU-seconds (both runs under the same load), with
   gain, bandwidth, 2fLO response, power and the four widths equal to the
   fourth digit. The five control lines followed in 4.9.

4.8 CI over its 50-minute goal
   The clean-clone run of commit 1bd877a took 3,968 s on eight cores: about
   60 s to build and test, 3,417 s for the rows of piestack, whose runs
   added up to 26,700 s and kept the cores 98% busy, and 492 s for the
   fault, whose one calcheck run follows the rows alone. The core's
   configuration ran beside them. Fifty minutes left about 19,500 s for
   the runs of the rows. The reset and the search took 147 ns of every
   mixer and trim run, so the 17 searches cost about 13,300 s, half of the
   total. Cuts taken before that run were the two-cycle wait (3.11), the
   trim lines without buffer cells (4.7) and the offset bench at the
   default reltol (3.10), which took the run time from about 35,800 s in
   the run of commit dd11fcc to 26,700 s.

   The cuts since then are the one-cycle wait with an eight-cycle first
   settle (3.12), which takes 36 ns from every search, the control lines
   without buffer cells (4.9), the offset bench firing every second cycle
   over two 40 ns ramps (3.10), and calcheck after a 10 ns reset, which
   its held codes allow (48 ns in place of 80). The clean-clone run of
   commit e1bf560 took 2,870 s (48 minutes): about 90 s to build and
   test, 2,560 s for the rows, whose runs added up to 19,975 s, and 222 s
   for the fault. The mixer runs took 10,086 s of it, the trim runs 5,411
   s and the offset runs 2,456 s.

   Measured and not kept: a larger maximum time step (10 or 20 ps in
   place of 5 ps on the trim bench at tt gave 48,400 time points either
   way, because the truncation error sets the step). Earlier trials on a
   whole-circuit bench, whose runs were not kept, found no gain from
   stopping the calibration clock after the search or from KLU in place
   of the sparse solver, 5% fewer iterations with smooth clock edges, and
   21% fewer with trapezoidal integration, which is not taken because gear
   is what keeps the kit's MOS runs converging. The mixer's 2fLO fit still needs a
   whole 10 MHz cycle after 40 ns of settling, so every mixer run carries
   141 ns after the search although the 2fLO row is read at tt alone.

   With the model, logic and flow benches and the logic fault added, the
   clean-clone run of commit 61678f3 took 3,669 s (61 minutes): about 94 s
   to build and test, 3,264 s for the rows and 311 s for the two faults.
   The model's six runs took 233 to 254 s each and the flow 274 s. The
   benches that both runs share took about 20% longer than in the run of
   commit e1bf560 (trim 648 s a run in place of 541, mixer 1,559 in place
   of 1,441), with nothing else running on the machine, so the speed of the
   machine moves CI's wall time by as much as the model and flow add.

   The mixer runs that no 2fLO row reads now stop after the gain window,
   70 ns sooner (190 ns in place of 260, which holds the 6 ns that the
   reset synchroniser and the first settle added to the search). With the
   trim bench 40 ns longer for its tone, the agreement bench, the model's
   seeded block runs and a third fault, the clean-clone run of commit
   7abbc2a took 1,917 s (32 minutes): about 72 s to build and test,
   1,614 s for the rows, whose runs added up to about 11,200 s, and 231 s
   for the three faults. The benches that did not change took between a
   third and a half of their time in the run of commit 61678f3 (offset
   13 s a run in place of 38, range 31 in place of 70), so most of that
   drop comes from the machine and not from the cuts. The run of commit da8fc0e,
   whose benches are the same, took 1,645 s, with mixer runs of 298 to
   542 s against 479 to 778 s.

4.9 Control-line buffer cells
   The five control lines (done, strobe, cmp_en, sel1 and sel0) kept their
   kit buffer cells after 4.7, 20 PSP devices in every search run, because
   they move during the search and strobe gates the comparator clock. The
   gate moves just after a rising edge of clk_cal and clk_cal stays high
   for 1 ns, so the 50 ps bridge ramp behind 2 kOhm, in place of the
   cell's delay of a few tens of ps, leaves the gating as it was. Without
   the cells the trim bench at tt gives the same codes (12, 10, 11, 10)
   and the same trimmed widths to the fourth digit as with them (24.698 to
   24.986%), and calcheck reads 4 of 4 (working tree after commit 525b009).
   Those two runs were not made under the same load as the runs with the
   cells, so the saving was not measured on its own; it is expected near
   the 5% that the device count gives.

4.10 Trim gain read on one channel
   The trim bench keeps a tone at fLO + 1 MHz on the input from the start
   and first read gain as the mixer does, from the mean I/Q envelope over
   25 ns. That window is a fortieth of the 1 MHz cycle, and under mismatch
   the I and Q gains differ by up to 1.7 dB, so the envelope there reads
   mostly the channel that the tone's phase favours. Two slow_cold samples
   gave 5.67 and 4.01 dB, the first above the ideal mixing gain of 5.1 dB,
   with I at 34.3 and 34.6 mV and Q at 38.3 and 31.1 mV of the 20 mV EMF.
   The bench now fits I + jQ over the window with phasors at plus and minus
   1 MHz, and the larger one is the signal sideband, whose magnitude is the
   envelope averaged over the whole cycle. The same samples read 5.20 and
   4.37 dB, within 0.16 dB over sub-windows of 12 to 38 ns, and the image
   sits 21 to 24 dB below the signal (``signoff sim`` of trim at slow_cold,
   samples 1 and 2, commit 2473dc7, figures taken again by the new post).

4.11 Baseband offset from the operating point
   The first agreement run at tt started its tone at time zero from the
   operating point, which left bb3 at 0.19 V while the other baseband
   nodes sat near ground. With the LO static, the gate leakage of the on
   switches charges a floating baseband node. The I/Q envelope started at
   95 mV, fell through zero near 12 ns and was still rising at 70 ns, so
   the rise fit failed and the window from 40 to 70 ns read 4.53 dB
   against about 4.60 dB settled (agreement, tt, 1.5 GHz, working tree
   after commit a0dbeb3). The tone deck now starts the four baseband nodes
   at ground with ``.ic``, and reads the gain from 60 to 75 ns, which gave
   4.60 dB against the model's 4.62 dB.

4.12 Drift term in the two-tone fit
   The first fit of the two-tone record took the tones, products and images
   with an offset and a linear drift over its 500 ns. A ramp over 500 ns is
   nearly a half cycle of 1 MHz, so the drift and the products at 1 MHz
   traded against each other. With the tones at fLO + 3 and + 5 MHz the
   lower product read 29.2 dB below its tone with the drift and 67.5 dB
   without it, at the same residual of 1.45 mV, and the record printed an
   IIP3 of -5.4 dBm in place of 13.7 (two-tone record, tt, 1.5 GHz,
   working tree after commit fe3dca8). The drift gave no smaller residual in either
   record, so the fit now takes the offset alone, and a test with a small
   lower product under seeded noise fails with the drift term in place.

4.13 Rise fit stalled on a fast rise
   The bandwidth fit of measure.rise_time_constant took its level in volts
   and its time in seconds, and the solver stalled a clean 5 ns rise at
   7.3 ns, while 6 ns and slower came out exact. The agreement bench's test
   of a known rise showed it. A 5.7 ns rise is the 28 MHz edge of the
   bandwidth row, so a fast corner above the limit could have read inside
   it. The fit now runs in units of the window and of the final level and
   gives 3 to 12 ns exactly. The record of the mixer at fast_hot and
   1.5 GHz (commit 2473dc7) then reads 23.76 MHz in place of 23.62 MHz.

4.14 Agreement read from a window of the envelope
   The agreement bench first read the transistors' gain as the mixer does,
   from the mean I/Q envelope over its 15 ns window, while the model's gain
   is the envelope averaged over the whole 1 MHz cycle. Codes that differ
   by a step between the phases (7, 6, 7, 7 at slow_cold) leave an image
   29 to 31 dB below the signal, which moves the envelope by up to
   0.25 dB around its mean over the cycle. At slow_cold the window read
   5.09 dB and the signal sideband of 4.10 reads 4.86 dB, against the
   model's 4.86 dB (agreement records of the clean-clone sign-off run of
   commit 7abbc2a, read again). The bench now reads the signal sideband.
   The mixer's two tones start together, and the 10 MHz even mode that
   leaks into I and Q spoils a sideband fit over its 30 ns window. At
   slow_cold and 1.5 GHz, on codes 7, 5, 6 and 7, the fit reads 4.24 dB
   and the envelope 4.78 dB, while the agreement's single tone on codes 7,
   6, 7 and 7 reads 4.86 dB. The mixer therefore keeps the specification's
   mean envelope over the window, which can sit some tenths of a dB from
   the mean over the cycle when the phases' codes differ.

5. Divider start-up
-------------------

5.1 Level start held by the writers (open)
   The ÷2 is a ring of two latches, each written by clocked inverters from
   the other. Besides the dividing mode, that ring has a static state with
   both sides of each latch level (ma = mb high, sa = sb low, or the
   reverse), and the writers rebuild it every half clock, so the weak
   always-on keepers never get to resolve it. Started there with the clock
   running, lo1 and lo3 stay high together and lo0 and lo2 stay low
   (``divider_start``, states 0, 3, 12 and 15, schematic, 1.5 GHz). With the
   first phase generator all four level starts failed at tt and slow_cold
   and all four passed at fast_hot. With the present one, whose taps are
   buffers, 0 of 4 start at tt, 1 of 4 at slow_cold and 4 of 4 at fast_hot
   (clean-clone sign-off run of commit dd11fcc). The four latch states start
   in order at every corner. A start with the
   clock stopped is not affected, because the slave then holds with its
   keepers alone for as long as it takes.

   Three repairs were tried on the same bench and not kept:

   a. Clocked keepers at half the writer (1u/2u, the twin 10% larger), so a
      keeper never fights a write. States 0 and 15 then started at tt, 3 and
      12 still did not (6 of 8).
   b. The same with the twin at twice its mate (1u/2u against 2u/4u). All
      eight states started at tt and fast_hot, but at slow_cold the divider
      fell into the level state from every start, the four latch states
      included (0 of 8).
   c. Weaker clocked keepers (0.5u/1u against 1u/2u, and 0.3u/0.6u against
      0.6u/1.2u) at slow_cold: 0 of 8, the same collapse.

   d. Writers made clocked NOR gates of the data and the other side, with
      an always-on cross-coupled NMOS pair (0.6u) and PMOS pull-up stacks of
      three 6u devices, so that no side can be written high while its twin
      is high. Each rising edge then waits for its twin's fall through the
      three-stack, which took about 250 ps at tt, longer than the 167 ps
      half clock, and the divider counted by four from every start (0 of 8
      at tt and slow_cold).

   The level state is a fixed point of the writers themselves, so a repair
   must break that loop rather than strengthen the hold. The candidates are
   a differential latch whose writers only pull down and whose
   cross-coupled load regenerates in the hold, sized for the 3 GHz clock at
   slow_cold, or a clock held off while reset is asserted so that the slave
   resolves on its keepers. The first of these is taken in 5.2, which
   closes this note.

5.2 Divider with pull-down writers (attempt, not kept)
   Each latch of the ÷2 is now differential. Two clocked NMOS stacks
   write it by pulling one side down, and an always-on cross-coupled
   inverter pair holds the state and regenerates it. No writer can pull a
   node up, so no write can leave both sides of a latch high. Both sides
   are written low only while both data nodes are high, which the other
   latch cannot hold, and a pair left at one level regenerates to a latch
   state once the write ends. The b side of each pair is a tenth wider,
   so that a run without mismatch resolves as well. The clock device sits
   next to the output and the data device below it. The divider has 16
   devices in place of 24. clk and clkb each drive two 6u NMOS clock gates
   (12 um of gate), against 2u NMOS and 4u PMOS twice before, and the
   quadrature order (sa, ma, sb, mb falling) is unchanged.

   ``divider_start`` now also starts from a clock ramp and from a supply
   ramp. The clock ramp holds clk2x low for 0.5 ns and raises its
   amplitude over 2 ns, from level state 12. The supply ramp brings vdd
   from 0 to its value in 1 ns with the clock running, the clock's
   amplitude following the supply, from state 0. Each start settles for
   at least 2 ns, and a ramp start for 2 ns after its ramp, before its last
   two LO periods are checked. The results on the schematic without
   mismatch are given below, as printed by ``signoff sim`` of each run
   named.

   ==========  =========  ========  ============  ============  ==========  ===========
   Run         Corner     fLO, GHz  Latch starts  Level starts  Clock ramp  Supply ramp
   ==========  =========  ========  ============  ============  ==========  ===========
   div_tt      tt         1.5       4 of 4        4 of 4        1           1
   div_sc      slow_cold  1.5       4 of 4        4 of 4        1           1
   div_fh      fast_hot   1.5       4 of 4        4 of 4        1           1
   div_tt_0g5  tt         0.5       4 of 4        4 of 4        1           1
   div_sc_0g5  slow_cold  0.5       4 of 4        4 of 4        1           1
   div_fh_0g5  fast_hot   0.5       4 of 4        4 of 4        1           1
   ==========  =========  ========  ============  ============  ==========  ===========

   ``signoff sim --samples`` draws samples only for rows that have them,
   and the start rows have none. Five mismatch samples at slow_cold and 1.5 GHz
   were therefore run from a copy of the two rows with samples added,
   which is not committed (run div_sc_mc, seeds as signoff draws them).
   Every sample started in order from all ten starts, and the delays
   below moved by at most 7 ps (rising ma 140 to 147 ps).

   The clock to latch delays below run from clk at vdd/2 to the latch
   node at vdd/2, taken from the first latch state of runs div_tt, div_sc
   and div_fh at 1.5 GHz, with each node loaded by its 1u/2u tap inverter.

   ==========  ====  =========  ========
   Edge, ps    tt    slow_cold  fast_hot
   ==========  ====  =========  ========
   ma fall     30    52         24
   ma rise     89    140        69
   mb fall     31    55         25
   mb rise     83    129        64
   sa fall     34    64         27
   sa rise     92    143        71
   sb fall     34    58         27
   sb rise     87    143        66
   ==========  ====  =========  ========

   A rising latch node is pulled up by its pair alone, so it starts only
   once its twin has fallen, and it lags the fall by about 80 ps at
   slow_cold. The divider of 5.1 gave 69 to 77 ps falling and 92 to 98 ps
   rising there, on the deck outside the repository described below. A
   window enabled by these nodes should be timed from the falling node.

   The phase stages on the parent commit end each pulse on the rise of
   the opposite tap, which follows a rising latch node, so with this
   divider every untrimmed pulse grows by the difference. The four pulses
   still come in order a quarter period apart, but their widths are far
   from 25%, as the table below shows for ``block_phasegen`` (code 0 and
   code 15) and ``range`` (without samples) at 1.5 GHz. The base runs are
   the same benches on the parent commit.

   ==================  =========  ==========  ================  ================
   Run                 Corner     Divider     Code 0 width, %   Code 15 width, %
   ==================  =========  ==========  ================  ================
   div_pg_sc_base      slow_cold  5.1         27.7 to 28.1      20.5 to 21.2
   div_pg_sc           slow_cold  5.2         42.4 to 45.9      46.8 to 50.1
   div_pg_fh_base      fast_hot   5.1         27.5 to 27.6      23.6 to 23.7
   div_pg_fh           fast_hot   5.2         33.5 to 34.9      29.6 to 31.0
   div_range_sc_base   slow_cold  5.1         28.1 to 28.5      20.6 to 21.4
   div_range_sc        slow_cold  5.2         42.8 to 46.2      45.8 to 50.5
   ==================  =========  ==========  ================  ================

   ``range`` gives range_margin_pts of +3.07 with the divider of 5.1 and
   -25.5 with this one. At slow_cold the code 15 pulses are wider than
   those at code 0, so the trim no longer narrows them. This note stays
   open until the phase stages time both edges of every pulse from
   falling latch nodes, or allow for the delays above.

   The clock ramp does not reach the divider as slow edges. The
   cross-coupled pair of the clock buffer switches clk and clkb with full
   edges once it switches at all, which at slow_cold is near the end of
   the ramp. The run decks of div_tt and div_sc, run again in ngspice
   with the divider of 5.1 in place of this one, pass both ramps at tt,
   and at slow_cold pass the clock ramp and fail the supply ramp with no
   lo pulse in the window. A first version
   of the bench gave level starts 3 of 4 at tt and 0.5 GHz, and one
   mismatch sample failed the clock ramp at slow_cold. In both the
   divider was dividing in order, and the check began 1 ns after the
   start or 1.2 ns after the first clock edge, before the lo pulses had
   settled, which led to the settling times above.

   The following were tried on a phase generator deck outside the
   repository, with 38 fF on each ph, at slow_cold and 1.5 GHz, and not
   kept:

   a. One clocked tail under both data devices of a latch (6 to 12u).
      Some sizes divided, but the held high node dipped by up to 40%
      whenever its data device turned on during the hold, because it then
      shared charge with the tail node left at ground by the last write.
   b. Stacks of 2u to 5u against hold PMOS of 1u to 2.5u. Rises took up
      to 230 ps and the divider miscounted.
   c. The cross-coupled NMOS pair switched off during the write by the
      opposite clock. No faster, and it miscounted at some sizes.
   d. Pull-ups gated by the data as well as the twin, beside a weak
      always-on pair. Rises of 150 to 300 ps, and it miscounted.

   Neither this divider nor that of 5.1 divided at 3.3 GHz at slow_cold
   on that deck, so the margin above the 3 GHz clock is no smaller than
   before.

   The divider was not kept, because no phase stage that ends its pulses
   on falling latch nodes was found that works at slow_cold (2.24 to
   2.26 and 5.3). The divider of 5.1 is back in place.

5.3 Phase stages for the pull-down divider (attempts, not kept)
   The phase stages of 2.23 end phase k on the rise of the opposite tap,
   which follows a rising latch node. With the divider of 5.2 that node
   lags its falling twin by about 80 ps at slow_cold, so the end was
   taken from falling latch nodes instead. The start of a pulse passes
   the two tap inverters, the ramp and three inverters after it, and
   inverts an even number of times from a falling latch node, while the
   end must invert an odd number of times, so an end path from a falling
   node is one stage shorter or longer than the start path. Each attempt
   below was run on ``block_phasegen`` at slow_cold and fast_hot, 1.5 GHz,
   codes 0 and 15, on the extracted core with the driver of 1.9 (runs
   lead_pg_slow_cold and lead_pg_fast_hot, reused for each attempt).

   a. End from the first tap inverter of the complementary node (one
      stage short), units and stretch as in 2.23. fast_hot gave 23.8 to
      24.6% at code 0, and slow_cold gave a pulse on lo0 alone.
   b. End from the next phase's lead tap into the stretch ramp without
      its inverter (one stage short), units of 0.6 um. With the stretch
      at code 3, fast_hot gave 24.3 to 25.0% at code 0 and slow_cold no
      pulse. With the stretch at code 11, fast_hot gave 27.2 to 28.0% at
      code 0 and 21.5 to 22.3% at code 15, while slow_cold still gave no
      pulse, because the stretch ramp no longer emptied within its low
      half period. With 3u reset devices slow_cold gave 0 to 22.4% at
      code 0. The window at the pulse gate was 26% wide there, and the
      gate and driver narrowed it to 22.7% at lo, so a missing stage costs
      about 5 points at slow_cold against 2 at fast_hot and cannot be made
      up by a fixed number of trim steps.
   c. End from the first tap inverter through an always-on transmission
      gate that stands in for the missing stage, as in the clock buffer,
      units of 0.6 um and 3u reset devices. fast_hot gave 28.0 to 28.7% at
      code 0 and 22.3 to 23.1% at code 15, and slow_cold a pulse on lo0
      alone (19.8%).

   With the divider of 5.1 the start bench gives the latch starts at every
   corner, level starts 0, 1 and 4 of 4 at tt, slow_cold and fast_hot, and
   a start with the clock ramping from a rail at every corner, but the
   supply ramp with the clock running fails at slow_cold (``divider_start``,
   run lead_div). A clock held at a rail lets the slave resolve on its
   keepers, so the datasheet has the clock started after the supply.

6. Model
--------

6.1 C_B slip not seen by a row of the model (open)
   The circuit fault that the model must catch was first a slip in the
   baseband, with one side of each C_B square written as 6.7 um instead of
   67 um (0.67 pF in place of 6.7 pF). The model's block run read C_B as 1.2
   pF, and its gain at tt and 1.5 GHz stayed at 4.65 dB (4.62 without the
   slip), because the stacked gain hardly depends on C_B once the kernel
   has settled, while the bandwidth that the slip moves is read from the
   transistors alone. gain_mismatch gave 4.45 dB against its 3.0 dB limit,
   so the fault was not caught and was not kept (``signoff sim`` of the
   model at tt on a patched copy of commit 5f5670a).

   The model's search corrects most slips in the phase generator, because
   its block runs measure the widths at each code and the search then aims
   at 25%. Its detector block runs hold the comparator alone, so a slip in
   the slicers or the divider, which would move the width that the search
   aims at, does not reach the model either. A block run of the whole
   detector trip point (slicer, averager, divider and comparator) would let
   such a slip move the model's codes and gain_mismatch. Neither that block
   run nor the fault is built yet.

6.2 Trim spread from one seed
   The model's untrimmed width and bit weight sigmas came from one
   mismatch seed of the four phases, so they were known only to a factor
   of about 2. At tt that seed gave 1.85 ps and 1.2% (``signoff sim`` of
   the model at tt and 1.5 GHz, commit a0dbeb3). The phase generator into
   the core now runs under ten seeds at codes 0 and 8, which gives 4.17 ps
   and 2.9% at tt, 8.11 ps and 6.9% at slow_cold and 3.27 ps and 1.9% at
   fast_hot (model.rst section 8). The code 0 widths of the ten seeds at
   slow_cold span 24.8 to 30.7%, as in the range bench (2.23).

6.3 Detector offset from the comparator alone
   The model drew one offset for all four phases from the preamplifier and
   StrongARM fed from ideal sources, with sigma 2.19, 2.25 and 2.38 mV at
   tt, slow_cold and fast_hot, and left out its mean. The offset bench of
   the whole detector gives 3.05, 2.94 and 2.53 mV with means of -0.5, +2.4
   and +4.4 mV. A block run of eight copies of the whole detector now adds
   the error of each phase's slicer and averager and of the reference
   (model.rst section 7), and every draw takes its own offset per phase.
   The whole-detector sigma then comes out 3.13, 3.63 and 3.13 mV, and the
   means -1.37 to -0.16, +1.79 to +4.37 and +3.56 to +4.42 mV over the four
   phases. The model's sigma is within 0.1 mV of the offset bench at tt
   and 0.6 to 0.7 mV above it at slow_cold and fast_hot, so it errs wide.
   A slip in the slicers or the divider now reaches the model's codes,
   which closes the detector part of 6.1 (fault detector_divider_ratio).

6.4 Fall positions not drawn
   The draws kept the nominal falling edges, so gain_mismatch could not see
   the skew that fails trim_clearance (2.20). The ten seeded phase
   generator runs now also give the falling 50% crossing of each lo at code
   8, and each draw moves every phase by its own normal offset, less the
   mean over the four. The spacing errors of the ten seeds are 0.91, 1.89
   and 0.65 points rms at tt, slow_cold and fast_hot, against 1.89 points in
   block_skew at slow_cold (2.23). With the draws of 6.2 to 6.4 the worst
   draw of gain_mismatch falls from 4.42 to 4.11 dB at tt, from 4.76 to
   4.06 dB at slow_cold and from 3.95 to 3.65 dB at fast_hot, and the row
   is still met at every corner.

6.5 First pulse after a change of code at slow_cold
   The phase generator runs now step the trim code inside one transient,
   so the divider settles once, which cut the nominal run at tt from 67
   to about 28 CPU-seconds. With one period between the change and the window the
   first pulse at slow_cold still came out up to 2 points off, and the run
   stopped on its own check that every pulse in a window has the same width
   within 0.05 point. Two periods are now left before each window.

6.6 Widths at 0.5 GHz carried as a fixed widening
   The model carried each width from 1.5 GHz to another fLO as a quarter
   period plus a widening fixed in time, and so put every phase at 25% or
   below at 0.5 GHz, while the transistors' retune set at slow_cold gives
   25.24 to 25.80% over ten samples after a search at 1.5 GHz. The widening
   of a code grows as the LO slows, so the phase generator now runs again
   at the fLO of the model run, and each code takes the shift of width it
   measures there. At slow_cold and 0.5 GHz the model's widths then come
   out 25.41 to 25.52% at its nominal codes 7, 6, 7 and 7, and 24.88 to
   26.01% over the 1,000 draws (``signoff sim`` of the model, commit
   a941155).

6.7 IIP3 model far above the transistors (open)
   The model's two-tone record first left out the off switches, which
   conduct once a bottom plate swings below about -Vth, and read 20 to 40
   dBm. The switch block run now sweeps an off switch's drain down to
   -0.6 V, and every off switch of the record conducts at the level of the
   point (doc/model.rst section 9). At tt that moved the model's figure
   from 21.1 to 26.3 dBm, while the transistors read 8.3 to 9.4 dBm in two
   records at -20 dBm a tone (doc/crossings.rst section 4). At fast_hot it
   moved from 20.0 to 7.7 dBm, and no transistor record was made there. At the 0.2 V
   that the record reaches, an off switch conducts 0.9 uS, which lowers
   the kernel's gain by 0.007 dB, so it is not the conduction of off
   switches at the baseband level that sets the transistors' figure. The
   lower and upper products of the transistors differ by 5 to 11 dB, which
   a quasi-static record without memory cannot give. The kernel scales an
   edge's conductance with the channel level and does not move the instant
   at which a switch turns off, and that has not been tried.

6.8 Widest codes beyond any drawn part
   The agreement bench first ran the transistors at fast_hot on the lowest
   code that any of the model's 1,000 draws leaves on each phase. With the
   draws of 6.2 to 6.4 those codes are 2, 2, 2 and 2, and the nominal
   circuit at them gives widths of 26.92 to 27.03% at VDD/2, a clearance of
   -4.02 points and 2.41 dB (the model 2.57 dB), below the 3.0 dB of the
   own row agreement_widest_gain (``signoff sim`` of agreement at fast_hot,
   commit 2765659). A draw reaches code 2 only when its own untrimmed width
   is narrow and its detector reads wide, so that code on the nominal
   circuit is wider than any drawn part. The bench now takes, for each phase, the widest
   width that a draw leaves and runs the nominal code at or just above it.
   Those codes are 5, 5, 4 and 5, with widths of 26.12 to 26.38%, a
   clearance of -3.21 points, an envelope bandwidth of 27.6 MHz and
   3.31 dB against the model's 3.35 dB (the same command on the working
   tree after commit 2765659, 488 CPU-seconds). The lowest codes are still
   printed.
