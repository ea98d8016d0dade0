import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases"))

import effective_table  # noqa: E402
from bitrim import model, trim  # noqa: E402

HEAD = f"{effective_table.GENERATED}\n{effective_table.COLUMNS}\n"


@pytest.fixture(scope="module")
def rows():
    return effective_table.read(effective_table.TABLE.read_text())


# AGAINST THE RTL

def test_routine_gives_every_row(rows):
    missed = [row for row in rows if trim.effective(*row[:4]) != row[4]]
    assert not missed


def test_model_gives_every_row(rows):
    missed = [row for row in rows if model.effective(*row[:4]) != row[4]]
    assert not missed


def test_table_is_the_generator_output_of_this_rtl(tmp_path):
    assert effective_table.main([str(tmp_path / "table.txt")]) == 0
    assert (tmp_path / "table.txt").read_text() == effective_table.TABLE.read_text()


# COVERAGE

def test_halfway_rows_on_both_signs(rows):
    products = [gain * (code - 128) for code, _, gain, fine, _ in rows
                if effective_table.term(code, gain, fine) % 1024 == 512]
    assert min(products) < 0 < max(products)


def test_both_clamps_through_the_gain_term(rows):
    sums = [effective_table.unclamped(*row[:4]) for row in rows if 0 <= row[0] + row[1] <= 255]
    assert min(sums) < 0 and max(sums) > 255


def test_odd_negative_gains(rows):
    assert any(gain < 0 and gain % 2 for _, _, gain, _, _ in rows)


def test_half_to_even_disagrees_with_some_row(rows):
    def half_to_even(code, trim_word, gain, fine):
        return min(max(code + trim_word + round(effective_table.term(code, gain, fine) / 1024), 0), 255)

    assert any(half_to_even(*row[:4]) != row[4] for row in rows)


# READER

def test_known_rows_are_read():
    assert effective_table.read(HEAD + "192 0 8 0 193\n0 -16 -64 15 0\n") == [(192, 0, 8, 0, 193), (0, -16, -64, 15, 0)]


@pytest.mark.parametrize("text", [
    "",
    HEAD,
    effective_table.COLUMNS + "\n192 0 8 0 193\n",
    HEAD + "192 0 8 0\n",
    HEAD + "192 0 8 0 193 1\n",
    HEAD + "192 0 8 0 19x\n",
    HEAD + "192 0 8 0 +193\n",
    HEAD + "192  0 8 0 193\n",
    HEAD + "192 0 8 0 193\n\n0 0 0 0 0\n",
    HEAD + "256 0 0 0 255\n",
    HEAD + "128 -17 0 0 111\n",
    HEAD + "128 0 64 0 128\n",
    HEAD + "128 0 0 16 129\n",
    HEAD + "128 0 0 0 -1\n",
    HEAD + "192 0 8 0 193\n192 0 8 0 192\n",
])
def test_garbled_table_is_refused(text):
    with pytest.raises(effective_table.TableError):
        effective_table.read(text)

