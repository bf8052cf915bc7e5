# i8-verilog status (verification: the flop's Verilog model and its function test)

- [x] kisym/verilog.py writes a flop (Logic kind 'seq') from its Logic: stored bit, notifier,
      clear/preset; CK->Q paths, $setuphold/$recrem/$width limits as specparams per corner from
      the Liberty at the figure point; checks armed where the pin decides the state; the same
      checks by hand under `__ICARUS__` (Icarus parses timing checks but does not run them).
      No change to kisym/liberty.py was needed: its reader already keeps constraint tables and
      pin attributes (min_pulse_width_*).
- [x] hand Liberty of EDFF010 (tests/cases/verilog/edff010__<corner>.lib, tt/ss/ff) + stub sym.
- [x] tests/bench: vread reads checks/specparams and the Liberty's constraints; seqstim (stimulus
      from the Logic), seqchecks (model in Icarus: windows, delays), seqfunc (spice vs model).
- [x] tests/test_verilog_seq.py (stage 2, `sequential`): 57 tests, ~2 s.
- [ ] tests/test_function_seq.py: function after extraction at every corner; R7.3 feedback cut.
      Developed on the hand CDL (intact passes, cut fails the hold check at tt/ss/ff).
- waiting for: cells/EDFF.sym (layout), char's Liberty with EDFF (views), GDS damage.
