import pytest

from hoats.ngspice import SimulationError, alive, run


def test_alive_needs_both_nodes_in_their_windows():
    assert alive(0.77, 2.05)
    assert not alive(0.77, 2.9)
    assert not alive(0.3, 2.05)
    assert list(alive([0.77, 1.25], [2.05, 2.05])) == [True, False]


def test_run_reads_a_clean_deck(tmp_path):
    (tmp_path / "divider.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                                         ".control\nop\necho \"mid = $&v(b)\"\n.endc\n.end\n")
    assert "mid = 0.5" in run(tmp_path, "divider.sp", "divider.log")
    assert (tmp_path / "divider.log").exists()


def test_run_fails_on_an_ngspice_error(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nv1 a 0 1\nr1 a b nokit_resistor\n"
                                        ".control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(tmp_path, "broken.sp", "broken.log")


def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, "absent.sp", "absent.log")
