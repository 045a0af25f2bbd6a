from pathlib import Path

import pytest

from model import code as rule
from model.code import Table, code, terms

VECTORS = Path(__file__).resolve().parent / "cases" / "icp_code_vectors.txt"
RESET = Table(base=7, s_offset=1, s_band=-1, s_curve=2)


def test_reset_value_packs_its_fields():
    assert rule.ICP_TABLE_RESET == 0x002FF017
    assert Table.from_value(rule.ICP_TABLE_RESET) == RESET
    assert RESET.value == rule.ICP_TABLE_RESET


def test_fields_sit_in_their_own_bits():
    assert Table(0xA, 0, 0, 0).value == 0x0000000A
    assert Table(0, -1, 0, 0).value == 0x00000FF0
    assert Table(0, 0, -2, 0).value == 0x000FE000
    assert Table(0, 0, 0, 3).value == 0x00300000
    assert Table.from_value(0x0FF80010) == Table(0, 1, -128, -1)


def test_terms_known_answers():
    # 123 x 24 = 2952 units below the 3072 of 3.0 GHz; the integer channel lies 120 above it
    assert terms(123, 24, 0) == (120, -120)
    # 24.5 on a band measured at exactly 3.0 GHz
    assert terms(128, 24, 2**23) == (64, 0)
    # 128 x (23 + 2^-24) = 2944.0000076 against 3013: the shift floors to -69
    assert terms(131, 23, 1) == (-69, -59)


def test_code_known_answers():
    # 7 x 4096 + 64 (120 + 120) + 2 x 14400 = 72832, 18 before the clamp
    assert code(123, 24, 0, RESET) == 15
    # 28672 + 64 x 64 + 2 x 4096 = 40960, rounds 10.5 down after the half is added: 43008 >> 12 = 10
    assert code(128, 24, 2**23, RESET) == 10
    # 28672 + 64 (-69 + 59) + 2 x 4761 = 37554, (37554 + 2048) >> 12 = 9
    assert code(131, 23, 1, RESET) == 9
    assert code(131, 23, 1, rule.ICP_TABLE_RESET) == 9


def test_rounding_at_half_a_code():
    eighth = 2**24 // 128
    assert terms(128, 24, eighth) == (1, 0)
    assert code(128, 24, eighth, Table(1, -32, 0, 0)) == 1
    assert code(128, 24, eighth, Table(1, -33, 0, 0)) == 0


def test_clamps_at_both_ends():
    assert code(100, 24, 0, Table(0, 0, 127, 0)) == 0
    assert code(160, 24, 0, Table(15, 0, 127, 0)) == 15
    assert code(0, 19, 0, Table(8, 127, 127, 127)) == 15


def test_offset_and_band_terms_are_not_swapped():
    # e = 120, g = -120: an offset slope raises the code, a band slope of the same sign lowers it
    assert code(123, 24, 0, Table(4, 32, 0, 0)) > 4
    assert code(123, 24, 0, Table(4, 0, 32, 0)) == 0
    assert code(123, 24, 0, Table(4, 0, -32, 0)) > 4


def test_curve_term_is_even_in_the_offset():
    assert terms(128, 24, 7340032) == (56, 0)
    assert terms(133, 24, 2**23) == (-56, 120)
    # 4 x 4096 + 4 x 3136 = 28928, (28928 + 2048) >> 12 = 7 on either side
    assert code(128, 24, 7340032, Table(4, 0, 0, 4)) == 7
    assert code(133, 24, 2**23, Table(4, 0, 0, 4)) == 7
    assert code(133, 24, 2**23, Table(4, 0, 0, -4)) == 1


def test_vectors_file_matches_the_rule():
    lines = VECTORS.read_text().splitlines()
    assert lines[0].startswith("#")
    rows = [line.split() for line in lines[1:]]
    assert len(rows) > 200
    negative_e = negative_g = lowest = highest = 0
    for count, nint, nfrac, table, e, g, icp in rows:
        expected = (int(e), int(g))
        assert terms(int(count), int(nint), int(nfrac)) == expected
        assert code(int(count), int(nint), int(nfrac), int(table, 16)) == int(icp)
        negative_e += expected[0] < 0
        negative_g += expected[1] < 0
        lowest += int(icp) == 0
        highest += int(icp) == 15
    assert min(negative_e, negative_g, lowest, highest) >= 10


def test_vectors_file_is_what_the_generator_writes(tmp_path):
    fresh = tmp_path / "vectors.txt"
    rule.write_vectors(fresh)
    assert fresh.read_text() == VECTORS.read_text()


def test_pump_current_of_a_code():
    assert rule.pump_current(0) == pytest.approx(237.5e-6)
    assert rule.pump_current(15) == pytest.approx(425e-6)
    assert rule.pump_current(7, fast=True) == pytest.approx(4 * 325e-6)


@pytest.mark.parametrize("value", [0x10000000, -1, 1 << 32, "0x2ff017", 2.0e6, None])
def test_garbled_table_fails(value):
    with pytest.raises(ValueError):
        code(128, 24, 0, value)


@pytest.mark.parametrize("count, nint, nfrac", [(128, 18, 0), (128, 28, 0), (128, 24, 2**24), (128, 24, -1),
                                                (-1, 24, 0), (128.0, 24, 0), (128, True, 0)])
def test_garbled_channel_fails(count, nint, nfrac):
    with pytest.raises(ValueError):
        code(count, nint, nfrac, RESET)


@pytest.mark.parametrize("fields", [(16, 0, 0, 0), (0, 128, 0, 0), (0, 0, -129, 0), (0, 0, 0, 200)])
def test_table_field_out_of_range_fails(fields):
    with pytest.raises(ValueError):
        Table(*fields)
