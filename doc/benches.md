# Benches: ngspice runs and single-node injection

Every bench of the project is an ngspice deck written from Python. Two parts are shared by the
cell benches: the run of one deck (juxel.benches.spice) and the single-node charge injection of
the storage cells (juxel.benches.inject). The benches themselves are described with their cells
("jx_setfilt_1: SET filter", "jx_dicelat_1: DICE latch with preset and clear", "jx_dfdiceff_1:
DF-DICE flip-flop").

## One deck, one ngspice process
- Each deck runs in its own ngspice process with one thread.
- Under signoff the deck includes $SIGNOFF_HEADER (models, temperature, seed, vdd) as it is.
  Elsewhere the bench writes its own header: the kit's .lib line for the corner's process, .temp
  and .param vdd, and a .spiceinit in the run folder that loads the kit's OSDI models.
- A deck prints its figures as "name = number", in SI units as ngspice prints them. Text lines
  of another form are never read as figures.
- A run fails (SimError naming the log) when ngspice is missing, exits non-zero, prints an Error
  line or a line it did not parse ("... is not a valid ... line, ignored", "Unusual leading
  characters"), when a measure fails, and when a figure the caller asked for is not printed.
- A run also fails on an abort, which ngspice 45 prints and then exits 0: "doAnalyses: TRAN:
  Timestep too small", "tran simulation(s) aborted", "solution failed", a failed gmin or source
  step. The characteriser reads its sessions with the same reader.
- A measure whose crossing never comes is a MeasureError, so bench cold can tell a cell that is
  not written from a deck that is wrong.

## Single-node injection
The hit is a double-exponential current between the hit net and ground:

    I<name> NET 0 EXP(0 I0 T TAU_RISE T TAU_FALL),  |I0| = Q / (TAU_FALL - TAU_RISE)

whose integral is Q. I0 > 0 takes current out of the net (a pull-down), I0 < 0 pushes current
into it (a push-up).

| spec key | signoff corner parameter |
|---|---|
| injection.tau_rise_ps | SIGNOFF_INJECTION_TAU_RISE_PS |
| injection.tau_fall_ps | SIGNOFF_INJECTION_TAU_FALL_PS |
| injection.charges_fc | SIGNOFF_INJECTION_CHARGES_FC |

- A parameter that signoff does not give comes from spec/default.yaml. A list may be written
  "10,30,100", "10 30 100" or "[10, 30, 100]".
- The rules are the spec reader's: both taus above 0, fall above rise, charges above 0 and
  strictly increasing. Anything else fails the run.

### Runs
- The bench hands over the deck around the cell: header, netlist, instance line, sources (which
  may use .param names) and, per stored state, those parameters' values and the storage nodes'
  rails.
- Every injection starts from .ic on the storage nodes at their stored rails, reaches the hit at
  T_HIT = 1 ns and is judged 5 ns later.
- The probe is one ngspice process with one transient per stored state up to T_HIT and no hit.
  It gives each net's level in each state: we read the levels from the simulation, never assume
  them.
- A sweep of any number of hits is one ngspice process: one current source per net, all at 0 A
  but the hit one, with alterparam, reset, tran and meas repeated per hit.

### Judging a hit
- The hit records the net's level just before the hit, its extreme during the hit (the least
  for a pull-down, the greatest for a push-up) and whether it moved (below).
- A hit flips the cell when any storage node is off its stored rail by more than RAIL_BAND (10 %
  of VDD) at the judging time. A node left between the bands is undecided, and undecided is never
  a pass, so it counts as a flip.
- Before each hit every storage node must sit within RAIL_BAND of its rail, else the run fails.
  A mixed net must also sit on the side of VDD/2 its polarity was chosen for.
- Polarity follows the net's diffusions, read from the netlist the bench simulates. A strike on
  n+ (an NMOS drain in the p-substrate) pulls its node down, one on p+ (a PMOS drain in the NWell)
  pushes it up. A net with n+ only is pulled down and one with p+ only pushed up at any level.
- A net with both goes by its level: above VDD/2 in the probe it is pulled down, below it pushed
  up, whatever its distance from the rail. A node behind a pass device idles a threshold below
  VDD: net9 beside qint in sg13g2_dlhq_1 sits at 1.03 V at tt. A mixed net within MID_BAND (5 % of
  VDD) of VDD/2 is hit both ways, each hit counted. A net with gates only keeps the level rule.
- A hit toward VDD/2 moved when its extreme passed VDD/2. A hit away from VDD/2 (an n+ only net at
  0 V pulled down) cannot cross it, yet a stack node driven past its rail turns on the device
  whose source it is. Such a hit moved when it took its net more than 10 % of VDD past its level.
- A hit at the largest charge of the list that did not move its net fails the run, naming the
  net. We read the plan's rule ("Juxel: architecture", section 1, invariants) as "the bench must
  show that it hit the net".
- A smaller charge that does not move its net is counted as unmoved, not failed. A net its driver
  holds is not upset by a small charge, and that is the circuit's answer, not a missed hit.

### Critical charge
- Qcrit starts from the smallest list charge whose hit flips the cell. It then takes 8 bisection
  steps between that charge and the largest list charge below it that does not flip (0 when the
  smallest flips already). The result is the least charge seen to flip, within (upper - lower) /
  2^8 of the threshold.
- When no list charge flips, Qcrit is "> Qmax", a string, never a number.
- The bench runs all its searches in lockstep, one ngspice process per bisection step, and takes
  the list charges' answers from the sweep.
- 1/2 C V is printed beside Qcrit as a comparison only ("Juxel: architecture", section 5; design
  review DR-4). C is the sum of the netlist's capacitors on the net and an estimate for its
  devices: gate Cox W L plus overlap 2 Cov W, drain or source Cj AS/AD + Cjsw PS/PD + Cov W.

The device estimate takes the zero-bias tt values of the kit's PSP cards (sg13g2_moslv_parm.lib),
rounded:

| device | Cox (fF/um2) | Cov (fF/um) | Cj (fF/um2) | Cjsw (fF/um) |
|---|---|---|---|---|
| sg13_lv_nmos | 15.4 | 0.45 | 0.98 | 0.025 |
| sg13_lv_pmos | 17.5 | 0.44 | 0.86 | 0.032 |

A netlist line the parser cannot read, or a device on the net without w, l, as, ad, ps and pd,
fails the estimate.
