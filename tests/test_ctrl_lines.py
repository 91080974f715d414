import pytest

from benches.ctrl_lines import IDLE, LINES, PINS, check, expected, main, read_samples

VDD = 1.8
IDLE_CONFIG = (0, 0, 0, 0, 0)
WRITE = (1, 0, 0, 0, 1)
HOLD = (5, 3, 2, 0, 0)
METER = (5, 3, 2, 0, 1)


def pin_volts(config):
    op, row, col, half, din = config
    bits = [(row >> 3) & 1, (row >> 2) & 1, (row >> 1) & 1, row & 1,
            (col >> 2) & 1, (col >> 1) & 1, col & 1,
            (op >> 2) & 1, (op >> 1) & 1, op & 1, half, din]
    return [VDD * bit for bit in bits]


def write_samples(path, states, odd=None):
    # states: (rst_n, pins, lines on) per sample, taken just before each rising edge
    header = ["time", "v(vdd)", "v(rst_n)"] + [f"v({pin})" for pin in PINS]
    header += [f"v(xdut.l_{line})" for line in LINES]
    rows = [" ".join(header)]
    for index, (reset_free, config, on) in enumerate(states):
        values = [45e-9 + index * 100e-9, VDD, VDD * reset_free] + pin_volts(config)
        values += [VDD if line in on else 0.0 for line in LINES]
        if odd and odd[0] == index:
            values[header.index(odd[1])] = odd[2]
        rows.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def held(config, line_states):
    return [(1, config, on) for on in line_states]


def good_run():
    write_lines = expected(*WRITE)
    hold_lines = expected(*HOLD)
    meter_lines = expected(*METER)
    cut_only = IDLE | {"cut3"}
    return ([(0, IDLE_CONFIG, IDLE), (1, IDLE_CONFIG, IDLE)]
            + held(WRITE, [IDLE, IDLE, write_lines, write_lines])
            + held(HOLD, [write_lines, IDLE, cut_only, hold_lines])
            + held(METER, [hold_lines] + [meter_lines] * 3)
            + held(HOLD, [meter_lines] + [hold_lines] * 3)
            + held(IDLE_CONFIG, [hold_lines, cut_only, IDLE, IDLE])
            + [(1, IDLE_CONFIG, IDLE)])


def test_table_of_known_configurations():
    assert expected(0, 5, 5, 1, 1) == IDLE
    assert expected(1, 8, 0, 0, 1) == IDLE
    assert expected(5, 9, 0, 0, 0) == IDLE
    assert expected(*WRITE) == (IDLE - {"pbl0", "pblb0"}) | {"wl0", "wblb0"}
    assert expected(1, 0, 0, 0, 0) == (IDLE - {"pbl0", "pblb0"}) | {"wl0", "wbl0"}
    assert expected(3, 2, 6, 1, 0) == IDLE | {"cut2", "sns2", "csns6", "hq"}
    write_snm = expected(7, 8, 1, 1, 1)
    assert {"cut8", "frc8", "sns8", "csns1", "hqb", "pfrc", "spin", "wbl1", "pblb1"} <= write_snm
    assert not write_snm & ({"hq", "pbl1"} | {f"wl{r}" for r in range(8)})
    assert len(write_snm) == 9 + 8
    assert expected(7, 8, 1, 1, 0) == write_snm - {"spin"}
    read_snm = expected(6, 4, 7, 0, 0)
    assert read_snm & IDLE == {"pbl7", "pblb7"}
    assert {"wl4", "hq"} <= read_snm
    assert "spin" not in read_snm
    assert expected(6, 4, 7, 0, 1) == read_snm | {"spin"}


@pytest.mark.parametrize("op", range(5))
def test_pin_tg_stays_off_outside_the_snm_ops(op):
    for row in (2, 8):
        assert "spin" not in expected(op, row, 5, 0, 1)
        assert "spin" not in expected(op, row, 5, 1, 0)
    assert "spin" not in expected(5, 9, 5, 0, 1)


def test_good_run_passes(tmp_path):
    figures = check(read_samples(write_samples(tmp_path / "good.txt", good_run())))
    assert figures == {"samples": 23, "configs": 5, "table_misses": 0, "order_violations": 0,
                       "unclear_levels": 0, "reset_misses": 0, "edges_to_target_max": 3,
                       "meter_steps": 2, "meter_edges": 8, "meter_misses": 0}


@pytest.mark.parametrize("step", [10, 14])
def test_meter_step_through_idle_is_a_miss_either_way(tmp_path, step):
    # step 10 turns meter on, step 14 turns it off; the array drops to the cut phase for one edge
    run = good_run()
    config = run[step][1]
    run[step + 1] = (1, config, IDLE | {"cut3"} | (expected(*config) & {"spin"}))
    figures = check(read_samples(write_samples(tmp_path / "through.txt", run)))
    assert figures["meter_steps"] == 2
    assert figures["meter_misses"] == 1
    assert figures["table_misses"] == 0


@pytest.mark.parametrize("step", [10, 14])
def test_late_spin_is_a_miss_either_way(tmp_path, step):
    run = good_run()
    run[step + 1] = (1, run[step][1], run[step][2])
    figures = check(read_samples(write_samples(tmp_path / "late.txt", run)))
    assert figures["meter_misses"] == 1
    assert figures["order_violations"] == 0


def test_meter_step_moving_another_line_is_a_miss(tmp_path):
    run = good_run()
    run[12] = (1, METER, expected(*METER) - {"hq"})
    path = write_samples(tmp_path / "other.txt", run)
    figures = check(read_samples(path))
    assert figures["meter_misses"] == 1
    assert figures["meter_edges"] == 8
    assert main(["ctrl_lines", str(path)]) == 1


def test_meter_set_before_the_op_settles_is_not_a_meter_step(tmp_path):
    cut_only = IDLE | {"cut3"}
    run = (good_run()[:6] + held(HOLD, [expected(*WRITE), IDLE])
           + held(METER, [cut_only] + [expected(*METER)] * 3) + good_run()[14:])
    figures = check(read_samples(write_samples(tmp_path / "early.txt", run)))
    assert figures["meter_steps"] == 1
    assert figures["meter_misses"] == 0
    assert figures["table_misses"] == 0


def test_pin_tg_on_in_read_is_a_table_miss(tmp_path):
    read = (3, 3, 2, 0, 1)
    read_lines = expected(*read)
    run = ([(0, IDLE_CONFIG, IDLE), (1, IDLE_CONFIG, IDLE)]
           + held(read, [IDLE, IDLE | {"cut3"}, read_lines, read_lines | {"spin"}])
           + held(IDLE_CONFIG, [read_lines | {"spin"}, IDLE | {"cut3"}, IDLE, IDLE]) + [(1, IDLE_CONFIG, IDLE)])
    path = write_samples(tmp_path / "read.txt", run)
    figures = check(read_samples(path))
    assert figures["table_misses"] == 1
    assert figures["meter_steps"] == 0
    assert main(["ctrl_lines", str(path)]) == 1


def test_slowest_configuration_is_kept_in_either_order(tmp_path):
    late = (1, 0, 1, 0, 0)
    quick_lines, late_lines = expected(*WRITE), expected(*late)
    start = [(0, IDLE_CONFIG, IDLE), (1, IDLE_CONFIG, IDLE)]
    quick_first = (start + held(WRITE, [IDLE, IDLE, quick_lines, quick_lines])
                   + held(late, [quick_lines, IDLE, IDLE, IDLE])
                   + held(IDLE_CONFIG, [late_lines, IDLE, IDLE, IDLE]) + [(1, IDLE_CONFIG, IDLE)])
    late_first = (start + held(late, [IDLE, IDLE, IDLE, IDLE])
                  + held(WRITE, [late_lines, IDLE, quick_lines, quick_lines])
                  + held(IDLE_CONFIG, [quick_lines, IDLE, IDLE, IDLE]) + [(1, IDLE_CONFIG, IDLE)])
    for name, run in (("quick_first", quick_first), ("late_first", late_first)):
        figures = check(read_samples(write_samples(tmp_path / f"{name}.txt", run)))
        assert figures["configs"] == 3, name
        assert figures["table_misses"] == 0, name
        assert figures["order_violations"] == 0, name
        assert figures["edges_to_target_max"] == 4, name


def test_wrong_data_line_is_a_table_miss(tmp_path):
    run = good_run()
    wrong = (IDLE - {"pbl0", "pblb0"}) | {"wl0", "wbl0"}
    run[4:7] = [(1, WRITE, wrong), (1, WRITE, wrong), (1, HOLD, wrong)]
    figures = check(read_samples(write_samples(tmp_path / "wrong.txt", run)))
    assert figures["table_misses"] == 1
    assert figures["order_violations"] == 0


def test_cut_and_sense_on_one_edge_is_an_order_violation(tmp_path):
    run = good_run()
    run[8] = (1, HOLD, expected(*HOLD))
    figures = check(read_samples(write_samples(tmp_path / "race.txt", run)))
    assert figures["order_violations"] == 1
    assert figures["table_misses"] == 0


def test_wordline_over_a_low_bitline_is_an_order_violation(tmp_path):
    run = good_run()
    run[3] = (1, WRITE, IDLE | {"wbl0"})
    figures = check(read_samples(write_samples(tmp_path / "low.txt", run)))
    assert figures["order_violations"] == 1


def test_column_change_without_idle_is_an_order_violation(tmp_path):
    other = (1, 0, 1, 0, 1)
    run = good_run()[:6] + held(other, [expected(*WRITE)] + [expected(*other)] * 3)
    figures = check(read_samples(write_samples(tmp_path / "column.txt", run)))
    assert figures["order_violations"] == 1


def test_half_level_and_reset_misses_are_counted(tmp_path):
    run = good_run()
    run[0] = (0, IDLE_CONFIG, IDLE | {"spin"})
    path = write_samples(tmp_path / "levels.txt", run, odd=(9, "v(xdut.l_hq)", VDD / 2))
    figures = check(read_samples(path))
    assert figures["reset_misses"] == 1
    assert figures["unclear_levels"] == 1


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert main(["ctrl_lines", str(tmp_path / "absent.txt")]) == 1
    good = write_samples(tmp_path / "good.txt", good_run())
    lines = good.read_text().splitlines()

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:2]) + "\n")
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]]) + "\n")
    text = tmp_path / "text.txt"
    text.write_text("\n".join(lines[:5] + [lines[5].replace("1.80000000e+00", "high", 1)]) + "\n")
    column = tmp_path / "column.txt"
    column.write_text("\n".join([lines[0].replace("v(xdut.l_spin)", "v(xdut.l_spun)")] + lines[1:]) + "\n")
    idle_only = write_samples(tmp_path / "idle.txt", [(1, IDLE_CONFIG, IDLE)] * 3)
    unmetered = write_samples(tmp_path / "unmetered.txt", good_run()[:10] + good_run()[18:])

    for path in (short, ragged, text, column, idle_only, unmetered):
        assert main(["ctrl_lines", str(path)]) == 1, path.name
    assert main(["ctrl_lines", str(good)]) == 0
    output = capsys.readouterr().out
    assert "configs = 5" in output
    assert "meter_steps = 2" in output
