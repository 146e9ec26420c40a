# List-tables of the reports

import sys

import pytest

from deck import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
from rst_tables import ListTableError, list_table, read_list_tables  # noqa: E402


def test_written_table_reads_back():
    lines = list_table(['corner', 'gain (dB)'], [['tt', 47.2], ['ss_hot', '']])
    assert lines == ['.. list-table::', '   :header-rows: 1', '', '   * - corner', '     - gain (dB)',
                     '   * - tt', '     - 47.2', '   * - ss_hot', '     - ', '']
    assert read_list_tables('\n'.join(lines)) == [[['corner', 'gain (dB)'], ['tt', '47.2'], ['ss_hot', '']]]


def test_widths_follow_the_header_rows():
    assert list_table(['a', 'b'], [], widths=[5, 35])[:3] == ['.. list-table::', '   :header-rows: 1',
                                                              '   :widths: 5 35']


def test_table_ends_at_the_next_paragraph():
    text = '\n'.join(list_table(['a'], [['1']]) + ['Text after it.', '   * - not a row'])
    assert read_list_tables(text) == [[['a'], ['1']]]


def test_cell_before_the_first_row_fails():
    with pytest.raises(ListTableError):
        read_list_tables('.. list-table::\n   :header-rows: 1\n\n     - orphan\n')
