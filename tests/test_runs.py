"""Reading what `signoff sim` printed and what each run wrote."""

from rcpa import runs

OUTPUT = """code_point tt code=0.0: pout_point_dbm=-4.369, eff_point_pct=2.472
code_point tt code=1.0: ngspice: exit code -9; see build/x/run.log
codes ss_cold: pout_peak_dbm=15.1, pdc_peak_mw=120 and 3 more
row pout_peak, met on the schematic: 15.1 dBm (at least 13) at ss_cold
"""


def test_failures_are_the_points_without_figures():
    assert runs.failures(OUTPUT, ["code_point", "codes"]) == {"code_point tt code=1.0": "ngspice: exit code -9; see build/x/run.log"}


def test_other_benches_are_not_read():
    assert runs.failures(OUTPUT, ["codes"]) == {}


def test_sampled_figures_with_their_sigma_are_figures():
    output = ("ron_cell tt mismatch: vd_1=-1.3683..-1.3658(sigma 0.000675), ron_ohm=176.87..178.04(sigma 0.269)\n"
              "ron_cell ss_cold mismatch: vd_1=-1.3683..-1.3658(sigma 0.000675), Error: ngspice stopped\n")
    assert list(runs.failures(output, ["ron_cell"])) == ["ron_cell ss_cold mismatch"]
