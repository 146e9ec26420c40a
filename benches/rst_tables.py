# reStructuredText list-tables of the reports


class ListTableError(ValueError):
    pass


def list_table(header, rows, widths=None):
    """A list-table with one header row, as lines that end with a blank one."""
    lines = ['.. list-table::', '   :header-rows: 1']
    if widths:
        lines.append('   :widths: ' + ' '.join(str(width) for width in widths))
    lines.append('')
    for cells in [header] + list(rows):
        lines.append(f'   * - {cells[0]}')
        lines += [f'     - {cell}' for cell in cells[1:]]
    return lines + ['']


def read_list_tables(text):
    """The list-tables of a reStructuredText text, each as a list of rows of cell strings.

    A table ends at the first line that is neither blank nor indented. A cell
    before the first row of its table raises ListTableError.
    """
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith('.. list-table::'):
            rows = []
            tables.append(rows)
        elif rows is None:
            continue
        elif line.startswith('   * -'):
            rows.append([line[6:].strip()])
        elif line.startswith('     -'):
            if not rows:
                raise ListTableError(f'a cell before the first row of a list-table: {line!r}')
            rows[-1].append(line[6:].strip())
        elif line and not line.startswith(' '):
            rows = None
    return tables
