# Attempts on the CI time

CI runs every bench at every corner in one `signoff run`, eight runs at a time on an 8-core
machine. Under that load each ngspice run takes about 1.6 to 2 times the CPU time that it takes
alone (the cal deck of trim sample 1 at tt: 33.5 s alone, 54 s among eight; the main bench at tt:
314 s beside one other run, 688 s in CI), so the core-seconds below are those of a loaded machine
unless a row says "alone".

The clean-clone run of 87ab13b took 2,624 s and 18,267 core-seconds, against 3,366 s and about
18,000 at f5a7b19. By bench: trim 7,545 (48 runs), ripple 2,910 (3 runs, 1,689 of them at ff,
where va rests 10.1 mV below a level and the run takes 22,000 time points), main 2,067, cmrr
1,808, idd 961, psrr 736, stab 712, gain 331, noise 228, delay 201 and its planted fault 188, hp
114, startup 112, r1 108 and zin 62.

Three costs dominate. The trim bench runs 48 pairs of transients (16 samples at three corners,
each a cal run and a run of 13 threshold ramps), about 157 s a sample in CI; most of a ramp run's
time goes into the points around each code change and each comparator flip, not into the ramps'
length. Every small-signal run of the chain spends about 17 s alone (1,900 Newton iterations of
dynamic gmin stepping) on each operating point, and the rejection benches need four of them a run
over 23 runs. The whole-chain transients (main, ripple, idd) cost about 38 ms a time point in CI.

The scratch decks below were copies of signoff's run folders with one line changed; they are not
committed.

| Attempt | Change | Result |
|---|---|---|
| 1 | the chain benches' clock from a digital oscillator (d_osc) into the control, so that the clock's edges cost no analog breakpoints | fewer time points, but the co-simulation with Icarus stopped with a time reversal at ss in three of the five ripple phases (default co-simulation delay of 1 ns); not taken |
| 2 | comparator thresholds at dc instead of 90 mV/ms ramps, on trim sample 1 at tt: a servo source that holds each comparator output at mid-supply, stepped through the 13 code settings by one dc sweep | thresholds equal to a fine dc sweep of va to 1 uV (0.358468 V at tap 0), but 20 of the sweep's points fell back to gmin stepping: 277 s alone against about 80 s for the ramps; not taken |
| 3 | as 2 with a plain dc sweep of va in 2 mV steps, the codes switched while va sits below both thresholds | 24 points fell back to gmin stepping, 133 s alone for the coarse pass only; not taken |
| 4 | the chain's operating point (cmrr deck, tt sample 1): gminfactor 3, 30, 100 and 1,000; itl2 100, 200 and 400; source stepping; spice3 gmin stepping | 1,726 to 3,568 iterations against 1,941, or no convergence (both stepping methods); not taken |
| 5 | as 4 with a nodeset on every node from the converged state | 54 iterations (1.6 s); with a nodeset on the IA, the PGA or the top level alone the plain Newton start still fails (2,390 to 2,538 iterations). A nodeset of all 556 nodes would be a copy of the state for each corner, sample and offset sign; not taken |
| 6 | trim ramps with a larger step or a looser tolerance, sample 1 at tt, against a 1 us step | 4 us: 0.16 mV largest change of a flip point, 17 % less time; reltol 1e-3: 0.094 mV, 23 % less; no step limit: 0.93 mV, 37 % less; the 2 us step (0.03 mV) is kept |
| 7 | trim ramps over narrow windows (8 mV each side after trim, 12 mV otherwise, codes 0 and 15 centred 24 mV off the level), with the wide ones run again when a flip falls outside | taken: 3,130 time points against 4,800 at tt, but only about 10 % less time a sample (2,662 against 2,896 core-seconds for the 16 samples at tt), since the flips and code changes cost most; figures within 0.02 mV |

## What was taken

- The five ripple phases are read off the ripple run itself: the control's RTL is replayed on the
  recorded comparator outputs with its clock shifted to each phase, since no analog block sees
  the clock. This removed 15 whole-chain transients (about 8,800 core-seconds at f5a7b19, of
  which the replay itself costs under a second).
- The rejection decks compute two operating points for each offset sign and change the stimulus
  in place; the main and ripple benches start from the dc operating point with reset released at
  30 us and end with their windows; the start-up bench runs the comparators alone and the chain's
  power-up moved into the idd bench, which ends at 700 us; the delay bench's second run moves to
  L31 as soon as its steps at L0 are done (65 s against 98 s at tt).
- The trim bench steps its cal run in steps of up to 10 us (the codes found were the same with
  30 us), its ramps run over the narrow windows of attempt 7, and its operating points go
  straight to gmin stepping.
- The co-simulation's output delay went from 1 ns to 10 ns, after the ripple bench at ss stopped
  with a time reversal at 0.585 ms with the analog clock too.

The remaining gap to 3 core-hours is larger than any of these. The trim bench alone costs about
2.1 core-hours, and the small-signal benches spend most of theirs in operating points.
