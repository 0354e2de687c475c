import pytest

from ourazb import mc


def write(folder, bench, sample, text, name="run.log"):
    # signoff names a run with a swept parameter after it as well
    run = folder / "spec" / bench / (f"tt_vin_0.85_sample_{sample}" if bench == "buffer_tran" else f"tt_sample_{sample}")
    run.mkdir(parents=True, exist_ok=True)
    (run / name).write_text(text)


def test_table_of_known_samples(tmp_path):
    write(tmp_path, "buffer_tran", 1, "error_start_mv = 3.5\nnull_start_mv = -120.0\nerror_mv = 0.012\nnull_mv = -141.2\n")
    write(tmp_path, "buffer_tran", 2, "error_start_mv = -1.25\nnull_start_mv = 40\nerror_mv = 0.02\nnull_mv = 55.5\n")
    write(tmp_path, "untrimmed", 1, "iin_code16_pa = 0.0741\n", "command.log")
    write(tmp_path, "untrimmed", 2, "iin_code16_pa = -0.2\n", "command.log")
    table = mc.markdown(tmp_path).splitlines()
    assert table[2] == "| 1 | 3.5000 | -120.0000 | 0.0120 | -141.2000 | 0.0741 |"
    assert table[3] == "| 2 | -1.2500 | 40.0000 | 0.0200 | 55.5000 | -0.2000 |"


def test_nominal_run_is_not_a_sample(tmp_path):
    write(tmp_path, "untrimmed", 1, "iin_code16_pa = 1\n", "command.log")
    (tmp_path / "spec" / "untrimmed" / "tt").mkdir()
    assert list(mc.sample_figures(tmp_path, "untrimmed")) == [1]


def test_samples_sort_by_number(tmp_path):
    for sample in (10, 2):
        write(tmp_path, "untrimmed", sample, f"iin_code16_pa = {sample}\n", "command.log")
    assert list(mc.sample_figures(tmp_path, "untrimmed")) == [2, 10]


def test_missing_figure_is_a_failure_not_a_zero(tmp_path):
    write(tmp_path, "buffer_tran", 1, "error_start_mv = 3.5\nnull_start_mv = 1\nnull_mv = 2\n")
    write(tmp_path, "untrimmed", 1, "", "command.log")
    assert mc.sample_figures(tmp_path, "buffer_tran")[1] == "failed, no error_mv"
    assert "failed, no iin_code16_pa" in mc.markdown(tmp_path)


@pytest.mark.parametrize("value", ["nan?x", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    write(tmp_path, "buffer_tran", 1, f"error_mv = {value}\n")
    with pytest.raises(mc.TableError):
        mc.sample_figures(tmp_path, "buffer_tran")


def test_no_samples_fails(tmp_path):
    with pytest.raises(mc.TableError):
        mc.sample_figures(tmp_path, "buffer_tran")
