Undershoot with and without the dynamic bias
--------------------------------------------

Besides the FVF loop, two paths pull G down during a load step. MD's current
above three times its idle drives XMXK into the fold and switches XMBST onto
G, which we call MD's boost. The droop detector's pulse drives XMPULL on G,
which we call the detector's pull. To see what each of them buys, ``make
compare-md`` runs the step bench on the product and on two copies of its
schematic. In the first copy the drains of XMXK and XMBST are moved from F
and G onto nets of their own, so MD still follows VOUT but its excess reaches
neither node. The second copy moves XMPULL's drain off G as well. The
devices stay in place, so XD, XDB and DROOP carry the same gate loads as in
the product. The detector still fires in both copies, and its pulse still
forces the active range and joins the nine switched segments to G. The step
is the bench's own, from the minimum load to the full load of the range
(5 mA active, 500 uA retention) in 1 us. The limits are 300 mV in the active
range and 150 mV in retention.

All figures in this section come from the schematic (kit models, junction
areas and estimated wire loads), from one run of ``make compare-md`` on
commit d59bb74. For each of the three netlists it runs::

   signoff sim build/compare_md/ldo.toml step -D variant=NAME -j 2 \
       --corner tt,ss_cold,ss_hot,ff_room,ff_hot --at retention=0,1

where NAME is product, without_md_boost or without_md_boost_or_detector.
Each figure's run is in ``build/compare_md/runs/NAME/spec/step/``, and the
table is also written to ``build/compare_md/undershoot.csv``. The boost's
share is the undershoot without the boost minus the product's. The pull's
share is the undershoot without both minus the undershoot without the boost.
A figure marked (w) was read from the run's step.txt with the step post's
own functions (measure.transient), because the post refused the run: VOUT
was not back within 0.9 V ± 35 mV when the run, or its 100 us at full load,
ended. The behavioural model's figures for the same steps are not in these
tables yet.

.. table:: Undershoot, and each path's share of it

   =======  =========  ============  =======================  ===========================  ================  ===============
   Corner   Range      Product (mV)  Without MD's boost (mV)  Without boost and pull (mV)  Boost share (mV)  Pull share (mV)
   =======  =========  ============  =======================  ===========================  ================  ===============
   tt       active     208.2         207.4                    549.8                        -0.8              +342.4
   tt       retention  121.9         stops at 420.1 us        274.1                        no figure         no figure
   ss_cold  active     217.6         216.9 (w)                519.5 (w)                    -0.7 (w)          +302.6 (w)
   ss_cold  retention  99.8          118.3 (w)                249.8 (w)                    +18.5 (w)         +131.5 (w)
   ss_hot   active     187.8         187.4 (w)                502.5 (w)                    -0.4 (w)          +315.1 (w)
   ss_hot   retention  120.9         120.9 (w)                184.6 (w)                    +0.0 (w)          +63.7 (w)
   ff_room  active     194.2         197.8                    567.8                        +3.6              +370.0
   ff_room  retention  108.0         121.7                    356.6 (w)                    +13.7             +234.9 (w)
   ff_hot   active     245.7         355.1 (w)                565.5 (w)                    +109.4 (w)        +210.4 (w)
   ff_hot   retention  134.5         125.2                    272.8 (w)                    -9.3              +147.6 (w)
   =======  =========  ============  =======================  ===========================  ================  ===============

The run without the boost at tt in retention stopped with "timestep too
small" at node vref at 420.1 us, right at the start of the ramp, so it has no
figure. This is the time step collapse listed in signoff/pending
(collapse_vref).

The detector's pull carries the step. Without it the active undershoot is
503 to 568 mV at every corner, against 188 to 246 mV in the product and the
300 mV limit. The retention undershoot is 185 to 357 mV, against 100 to
135 mV in the product and the 150 mV limit. In the product the lowest point
of an active step comes 60 to 80 ns into the ramp, just after the detector
fires, at every corner but ff_hot. Without the pull VOUT keeps falling until
the ramp ends.

MD's boost adds little to the step itself wherever the detector does its
work. It moves the active undershoot by less than 4 mV at four corners, and
the retention undershoot by 0 to 18.5 mV at ss_cold, ss_hot and ff_room. It
matters at ff_hot. In the active range the detector fires once, for a short
pulse, and without the boost VOUT then slides to 0.554 V about 4 us into the
step. That is an undershoot of 355 mV, over the limit, against 246 mV with
the boost. In retention at ff_hot the product's detector does not fire at
all, because the boost already slows the droop from about 100 ns into the
ramp (VOUT at 150 ns is 0.843 V, against 0.802 V without the boost). Without
the boost the detector fires at 157 ns, and the undershoot comes out 9.3 mV
smaller.

The boost also catches the sag that follows a release. After the overshoot
of a release F sits high, and in the product MD's boost brings VOUT back.
Without it, at ss_cold in the active range VOUT falls to 0.763 V 132 us after
the release, against 0.81 V in the product, and is still at 0.800 V when
the run ends 180 us after the release. At ss_hot it falls to 0.685 V against
0.761 V. This is why the step post gives no figure for the runs without the
boost at ss_cold and ss_hot. In the other runs marked (w), VOUT comes back
late from the step and overshoots, so it is still above the window when the
load is released (at ff_hot in the active range, and without both paths at
ff_room and ff_hot in retention). Without both paths at ff_hot in the active
range the release overshoots to 1.31 V, and VOUT is still at 0.977 V when the
run ends.

.. table:: Detector firing after the start of the ramp

   =======  =========  ============  =======================  ===========================
   Corner   Range      Product (ns)  Without MD's boost (ns)  Without boost and pull (ns)
   =======  =========  ============  =======================  ===========================
   tt       active     49.2          49.1                     49.2
   tt       retention  134.9         stops at 420.1 us        137.2
   ss_cold  active     49.3          49.3 (w)                 49.3 (w)
   ss_cold  retention  135.3         133.6 (w)                135.3 (w)
   ss_hot   active     54.8          54.8 (w)                 54.8 (w)
   ss_hot   retention  152.7         152.7 (w)                176.4 (w)
   ff_room  active     47.5          47.4                     47.5
   ff_room  retention  132.5         130.6                    130.7 (w)
   ff_hot   active     52.6          52.6 (w)                 52.6 (w)
   ff_hot   retention  not fired     156.6                    156.7 (w)
   =======  =========  ============  =======================  ===========================

The firing times move by 2.3 ns or less, since the cut devices act only
once the droop is under way. Two runs differ. At ff_hot in retention the
product's detector does not fire, as described above. At ss_hot in retention
without both paths, the range block leaves retention and joins the nine
segments to G about 120 ns into the ramp, before the detector fires, and the
slower droop that follows delays the firing to 176 ns. In the product the
detector's pulse forces the active range at 153 ns. We saw this by running
the two decks of ss_hot in retention again with G, GATE_SW and the range
block's retain node saved, up to 430 us.

The three netlists start the step from the same state. VOUT over the
microsecond before the step agrees within 2 mV at every corner and range,
except ff_room in retention, where the copy without the boost starts 6.8 mV
higher (0.9166 V against 0.9098 V).
