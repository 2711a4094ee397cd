Datasheet
=========

All figures are from the IHP SG13G2 kit's models at the library's two corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 25 C
     - typical
   * - ss
     - slow
     - 1.08 V
     - 125 C
     - worst case (wcs)

eb_rterm_s
----------

eb_rterm_s is a 100 ohm differential termination for the receiver end of a link.
It holds two straight rppd halves in series between P and N, and their junction is the centre tap CT.
The substrate under both halves is tied to VSS by a ptap1 guard ring.
You can leave CT open for a plain 100 ohm load, or tie it to a capacitor to give the common mode a low impedance.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - use
   * - P, N
     - Metal2
     - link pair
   * - CT
     - Metal2
     - centre tap
   * - VDD
     - Metal1 rail
     - not connected inside, carried through for abutment
   * - VSS
     - Metal1 rails
     - substrate tie

Each half is one rppd body 12 um wide and 2 um long (0.167 square).
The kit model gives each end 35 ohm um over W, which is 5.8 ohm of a 49.1 ohm half at tt, so the ends are 11.9% of the value and carry their own temperature coefficient of -950 ppm/K.
The cell is 14.40 um by 7.56 um (115.68 um\ :sup:`2`).

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss
     - netlist
   * - rterm_r
     - differential resistance P to N
     - 85 to 115 ohm
     - 99.71 ohm
     - 109.38 ohm
     - extracted, with wire resistance
   * - rterm_split
     - difference of the two halves, as a share of one half
     - at most 2%
     - 0.00001%
     - 0.00002%
     - extracted, with wire resistance
   * - (none)
     - differential resistance P to N
     - none
     - 98.24 ohm
     - 107.77 ohm
     - schematic

The extracted figures were printed by ``signoff run signoff/ebterm.toml`` (``benches/rterm.sp`` on the netlist of ``signoff extract``, with parasitics "rc").
The schematic figures were printed by ``pytest tests/test_rterm_bench.py -s``, which also compares them with a hand calculation from the kit's rppd model (body squares times sheet resistance plus both ends) and agrees within 0.1%.
The extracted value is about 1.5 ohm higher because it adds the Metal1 and Metal2 wiring of each terminal.

The bench holds CT at 0.6 V and drives 1 mA from P to N, so the two halves are measured under the link's own current.
The split is only as large as the asymmetry of the wiring, because both halves are drawn from the same PCell; mismatch between the halves is not simulated yet.

eb_bias_ref
-----------

eb_bias_ref is the bias current reference of the library.
It gives four 50 uA outputs, each sourcing current from VDD into the IBIAS input of a block, where a diode-connected NMOS turns it into that block's own gate voltage.
It runs from VDD alone and needs no external reference.

The core is a beta multiplier whose resistor is rppd in series with rsil, with a Vgs/R branch (rhigh) across its diode-connected NMOS.
A multiplier on rppd alone goes as one over mobility times R squared, so its current rises by about a fifth from tt to ss.
The rsil part rises steeply with temperature and takes that rise out, and the Vgs/R branch makes the zero-current state stable, so a start-up device is needed and can be checked.
The start-up NMOS conducts from VDD into the diode node only while the core is off, and carries 3.5 nA at tt once the core runs, which is included in the supply current below.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - use
   * - IOUT0 to IOUT3
     - Metal2
     - 50 uA outputs, each into one block's IBIAS
   * - VDD
     - Metal1 rails
     - supply
   * - VSS
     - Metal1 rails
     - ground and substrate tie

The cell is two template heights tall, 36.00 um by 15.12 um (544.3 um\ :sup:`2` inside its boundary, 561.09 um\ :sup:`2` with the half rails, as signoff measures it).
The PMOS mirror sits across the lower VDD rail in an ntap1 ring, with a dummy at each end, and every mirror device has the same orientation, so the six devices come out of extraction with identical w, l, as, ad, ps and pd.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss
   * - bias_iref
     - output current, IOUT0 to IOUT3
     - 40 to 60 uA
     - 49.36, 49.36, 49.31, 49.28 uA
     - 49.89, 49.89, 49.84, 49.82 uA
   * - (none)
     - spread between the four outputs
     - none
     - 0.08 uA (0.17%)
     - 0.07 uA (0.14%)
   * - bias_start
     - every output inside 40 to 60 uA 10 us after a 1 us and a 1 ms ramp
     - 1
     - 1
     - 1
   * - (none)
     - time from the start of the 1 us ramp to the last exit from the window
     - none
     - 0.80 us
     - 0.84 us
   * - (none)
     - the same for the 1 ms ramp
     - none
     - 802 us
     - 837 us
   * - (none)
     - supply current, four outputs loaded
     - none
     - 297.1 uA
     - 303.4 uA

These figures are from ``signoff run signoff/ebterm.toml`` on the extracted netlist with parasitics "rc" (``benches/bias.sp``, read from ``build/signoff/ebterm/spec/bias/``).
The outputs settle inside the window before each ramp ends, so the time to start is set by the supply and not by the core.
The schematic reads 52.16 uA at tt and 52.05 uA at ss (``pytest tests/test_bias_bench.py -s``), about 5.5% above the extracted netlist, because contact and wiring resistance add to the multiplier resistor, and the rppd length was chosen to centre the extracted netlist.
The same test compares the tt value with the multiplier's branch equations solved with each device's current from the kit model and the resistors from ``cornerRES.lib``, and agrees within 0.1%.

Note that both corners are centred by cancellation: temperature alone raises the current and the slow process with worst-case resistors and 1.08 V lowers it.
On the schematic the output reads 67.7 uA at tt and 125 C, 39.5 uA at ss and 25 C, and the core does not start at ss, 1.08 V and -40 C, so the cell holds its window at the library's two corners only.
At tt it reads 47.5 uA at 1.08 V and 56.4 uA at 1.32 V.

eb_tx_x1
--------

eb_tx_x1 is the 1 mA transmitter of the library.
A PMOS tail source steers its current through an H-bridge of PMOS and NMOS switches into the link, so the differential output is the tail current times the termination at the receiver.
The tail is mirrored 20 to 1 from the 50 uA that IBIAS sinks into a local diode-connected NMOS, and an NMOS sink at the bottom of the bridge takes the current back to VSS with its gate on VCMB.
Two rppd sense resistors of about 9.9 kohm from OUTP and OUTN give the midpoint CMS, which the common-mode loop compares with 0.60 V to drive VCMB.
Until eb_cmfb is drawn, that loop is a clamped single-pole ideal amplifier written into each bench (a stand-in, listed in ``signoff/pending``), and DP and DN come from kit sg13g2_stdcell inverters in place of eb_predrv.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - use
   * - DP, DN
     - Metal3
     - complementary full-swing data inputs; DP high steers the tail into OUTP
   * - OUTP, OUTN
     - Metal3
     - link outputs, into 100 ohm at the receiver
   * - IBIAS
     - Metal3, bias track
     - 50 uA bias current input from eb_bias_ref
   * - VCMB
     - Metal2
     - sink gate, driven by the transmitter's own common-mode loop
   * - CMS
     - Metal2
     - midpoint of the sense resistors
   * - VDD, VSS
     - Metal1 stubs and rails, Metal5 straps
     - supply; a grid must reach the Metal5 straps, because the cell draws more than a Metal1 rail carries

The cell is eight template heights tall, 38.40 um by 60.48 um (2322.4 um\ :sup:`2` inside its boundary, 2343 um\ :sup:`2` as signoff measures it).
Every finger is 10 um wide and the fingering equals the schematic, with shorted dummies at the row ends.
The two halves of the bridge are drawn as mirror images about the cell's centre line, so Vod agrees between the two polarities to 30 nV on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss
   * - tx_vod
     - \|Vod\| into 100 ohm, each polarity
     - 80 to 130 mV
     - 100.49 mV
     - 107.74 mV
   * - tx_vcm
     - Vcm at ground shifts of -10, 0 and +10 mV
     - 550 to 650 mV
     - 602.56, 602.57, 602.58 mV
     - 602.51, 602.52, 602.53 mV
   * - tx_vcmb
     - VCMB that the loop settles at
     - 150 to 1000 mV
     - 354.5 mV
     - 355.8 mV
   * - (none)
     - VCMB at ground shifts of -10 and +10 mV
     - none
     - 344.2, 364.8 mV
     - 345.6, 365.9 mV
   * - tx_idd
     - supply current
     - at most 1300 uA
     - 1064.7 uA
     - 1041.5 uA
   * - tx_vcm_bits
     - highest and lowest Vcm at the bit centres, 1 Gb/s
     - 550 to 650 mV
     - 597.4 to 609.6 mV
     - 594.9 to 617.8 mV
   * - tx_tpd
     - DP/DN crossing to OUTP/OUTN crossing, worst edge
     - at most 200 ps
     - 31.5 ps
     - 30.3 ps
   * - tx_rate
     - highest rate of the list with the eye open by half the swing
     - at least 1.0 Gb/s
     - 3 Gb/s
     - 3 Gb/s
   * - tx_epb
     - supply energy per bit at 1 Gb/s
     - at most 1.6 pJ/b
     - 1.273 pJ/b
     - 1.116 pJ/b

These figures are from ``signoff run signoff/ebterm.toml`` on the extracted netlist with parasitics "rc" (``benches/tx_dc.sp`` and ``benches/tx.sp``, read from ``build/signoff/ebterm/spec/``), with IBIAS from the extracted eb_bias_ref.
3 Gb/s is the top of the bench's fixed list, so the real limit lies above it.
The common mode moves by only 20 uV over the 20 mV of ground shift, because the ideal stand-in has a gain of 1000; eb_cmfb will have to reach that on its own.
During each edge all four switches are briefly near off and the common mode dips to about 0.47 V on the schematic, but it is back within 597 mV to 618 mV at every bit centre.

``pytest tests/test_tx_bench.py -s`` compares the schematic at tt with hand calculations: the tail current (20/21 of the supply current) times 100 ohm in parallel with both sense resistors gives Vod within 5%, with the sign of each polarity, and the supply current times VDD over 1 ns gives the energy per bit within 5%.

At ss the high output sits 0.43 V below VDD, as the plan's headroom section expects.
On the extracted netlist at ss the tail runs at 294 mV to 296 mV of \|Vds\| against a Vdsat of 192 mV, and the sink at 392 mV against 191 mV, so the tail keeps 103 mV and the sink 201 mV of margin, while the switches that are on run in triode at 105 mV (PMOS) and 140 mV (NMOS).
The tail and sink overdrive (Vgs - Vth) is below 0.15 V at both corners, 0.119 V and 0.121 V at ss on the schematic, while the model's own saturation voltage reads 0.19 V.

eb_rx_cmp
---------

eb_rx_cmp is the receiver of the library, a continuous-time comparator that restores the link's small differential voltage to CMOS levels at Y.
An NMOS input pair with rppd loads of about 7.3 kohm forms a preamplifier, a second NMOS pair with a PMOS mirror gives a single-ended output, and an inverter drives Y.
IBIAS sinks 50 uA into a local diode-connected NMOS, which sets the two tails at 1.5 and 2.25 times that current.
The input pair is NMOS, because a PMOS pair's source would sit above the 1.08 V supply at ss.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - use
   * - INP, INN
     - Metal2
     - link inputs, across eb_rterm_s; Y is high when INP is above INN
   * - Y
     - Metal2
     - CMOS output
   * - IBIAS
     - Metal3, bias track
     - 50 uA bias current input from eb_bias_ref
   * - VDD, VSS
     - Metal1 rails and stubs
     - supply

The cell is two template heights tall, 30.24 um by 15.12 um (457.2 um\ :sup:`2` inside its boundary, 471.47 um\ :sup:`2` as signoff measures it).
The input pair is interdigitated in two-finger units (dummy, A A B B A A B B, dummy) on one diffusion, with every finger in the same orientation and shorted dummies at both ends.
The mirror device on the output side is 8% wider than the one on the diode side on purpose, which centres the offset between tt and ss, and the layout keeps that ratio.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss
   * - rx_sens
     - smallest \|Vid\| of the list (40, 30, 20, 15, 10, 5 mV) with every bit right at 1 Gb/s, vcm 0.45, 0.60, 0.75 V
     - at most 20 mV
     - 10, 10, 10 mV
     - 15, 15, 10 mV
   * - rx_offset
     - offset, mean and sigma of 30 mismatch samples at vcm 0.45 V
     - mean +/- 3 sigma within +/-20 mV
     - +0.78, 4.74 mV (-13.45 to +15.01)
     - -3.50, 5.26 mV (-19.28 to +12.29)
   * - rx_offset
     - the same at vcm 0.60 V
     - mean +/- 3 sigma within +/-20 mV
     - +0.76, 4.55 mV (-12.90 to +14.42)
     - -2.26, 4.89 mV (-16.93 to +12.40)
   * - rx_offset
     - the same at vcm 0.75 V
     - mean +/- 3 sigma within +/-20 mV
     - +0.77, 4.51 mV (-12.74 to +14.29)
     - -1.92, 4.84 mV (-16.43 to +12.60)
   * - rx_idd
     - supply current
     - at most 200 uA
     - 180.2 uA
     - 162.2 uA
   * - rx_tpd
     - input crossing to Y at 50% of VDD, \|Vid\| = 100 mV, worst edge, 5 fF on Y
     - at most 300 ps
     - 248.0 ps
     - 292.1 ps
   * - rx_rate
     - highest rate of the list with every bit right at \|Vid\| = 100 mV
     - at least 1.0 Gb/s
     - 3 Gb/s
     - 3 Gb/s
   * - rx_epb
     - supply energy per bit at 1 Gb/s
     - at most 0.3 pJ/b
     - 0.216 pJ/b
     - 0.175 pJ/b

These figures are from ``signoff run signoff/ebterm.toml`` on the extracted netlist with parasitics "rc" (``benches/rx.sp``, ``benches/rx_sens.sp`` and ``benches/rx_dc.sp``, read from ``build/signoff/ebterm/spec/``), with IBIAS from the extracted eb_bias_ref and the inputs driven from a 100 ohm source through eb_rterm_s.
The offsets are read from each sample's run of the rx_dc bench (seeds 1 to 30), and the sigma is the sample standard deviation.
The supply current counts the receiver's own supply only, not the 50 uA that it sinks from eb_bias_ref.

Two rows have little margin, and you should not expect them to survive a change of the cell without a new run.
The delay at ss is 7.9 ps inside its limit, and the offset at ss and 0.45 V lies 0.7 mV inside it.
The offset's mean at ss comes from the circuit (-2.9 mV with no mismatch), and 200 samples of the extracted cell give a mean of -2.39 mV and a sigma of 5.41 mV there, so the expected mean minus three sigma is about -18.6 mV and thirty samples scatter by about 2 mV around it.
The second-stage pair contributes most of the sigma (5.6 mV alone), and widening it costs more delay than the ss limit leaves.

``pytest tests/test_rx_bench.py -s`` compares the schematic with what the circuit must do: a copy whose INP device is 20% wider (the deliberate test bug ``tests/faults/rx_unbalanced.patch``) reads -14.06 mV at tt where the cell reads +1.35 mV, so a swapped sense would be caught, and the energy per bit equals the supply current times VDD over 1 ns.

Link
----

The link bench joins the central four: kit sg13g2_inv_2 and sg13g2_inv_8 inverters drive DP and DN of eb_tx_x1 in place of eb_predrv, OUTP and OUTN run to eb_rterm_s at the input of eb_rx_cmp, and IOUT0 and IOUT1 of eb_bias_ref feed the two IBIAS inputs.
The transmitter's common-mode loop is the clamped single-pole ideal amplifier of the tx benches, standing in for eb_cmfb, so no figure here includes the energy of eb_cmfb.
One transient sends the 32-bit pattern at 1, 1.5, 2, 2.5 and 3 Gb/s in turn with a 10 ps step, and ``ebterm.charz.bits`` samples Y in the middle of every bit after the latency it finds from the first edge.
An energy is printed only when every bit is right.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - tt
     - ss
   * - link_errors
     - wrong bits at Y at 1 Gb/s
     - 0
     - 0
     - 0
   * - link_bits
     - bits compared
     - at least 32
     - 32
     - 32
   * - (none)
     - latency from the first data edge to Y
     - none
     - 397.5 ps
     - 487.5 ps
   * - link_epb
     - energy per bit at 1 Gb/s
     - at most 2.0 pJ/b
     - 1.788 pJ/b
     - 1.551 pJ/b
   * - (none)
     - drivers, transmitter, receiver, bias share (two of four outputs)
     - none
     - 0.119, 1.273, 0.216, 0.179 pJ/b
     - 0.094, 1.116, 0.175, 0.166 pJ/b
   * - link_epb_max_rate
     - energy per bit at the highest rate of the list with no wrong bit (3 Gb/s at both corners), stretch goal
     - at most 0.8 pJ/b
     - 0.676 pJ/b
     - 0.579 pJ/b

These figures are from ``signoff run signoff/ebterm.toml`` on the extracted netlists of all four cells (``benches/link.sp`` with its post step, read from ``build/signoff/ebterm/spec/link/``).
The transmitter takes 71% of the energy at 1 Gb/s, as the plan's 1.2 pJ/b floor for a 1 mA tail leads you to expect.
3 Gb/s is the top of the fixed list, so the link may run faster.
``pytest tests/test_link_bench.py -s`` runs the link and each cell's own bench on the schematics at tt and checks that the link's energy per bit equals the cells' own supply currents times VDD over the bit time within 5% (1.887 pJ/b against 1.891 pJ/b by hand).
