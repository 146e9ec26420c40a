"""Read the figures that `signoff sim CONFIG BENCH` prints for each run.

signoff sim prints one line for each run of a bench, 'BENCH WHERE: name=value,
name=value', where WHERE is the corner and any 'at' values (tt, tt vc=1.4).
Lines of other benches and the row lines are left alone.
"""
import re

NUMBER = r'[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?'


class SimOutputError(Exception):
    pass


def bodies(text, bench, source, summary=False):
    """{where: body} of the run lines of one bench, or of its mismatch summaries where summary is set.

    A line of the bench that cannot be read, a point printed twice or no line
    at all raises SimOutputError. Run lines are passed over when summaries are
    read, but a summary among run lines cannot be read as one.
    """
    kind = 'mismatch summary' if summary else 'run'
    pattern = re.escape(bench) + r' (\S+(?: \S+=\S+)*)' + (' mismatch' if summary else '') + ': (.*)'
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + ' ') or summary and ' mismatch: ' not in line:
            continue
        match = re.fullmatch(pattern, line.strip())
        if not match:
            raise SimOutputError(f'unreadable line {line!r} in {source}')
        where, body = match.groups()
        if where in found:
            raise SimOutputError(f'{kind} {where} of {bench} is printed twice in {source}')
        found[where] = body
    if not found:
        raise SimOutputError(f'no {kind} of the {bench} bench in {source}')
    return found


def runs(text, bench, source='the input'):
    """The figures of every run of one bench, as {where: {name: value}} in the order printed.

    A run that printed an error or a non-number, and a mismatch summary (which
    gives ranges, not figures), raise SimOutputError, as bodies() does.
    """
    found = {}
    for where, body in bodies(text, bench, source).items():
        figures = {}
        for item in body.split(', '):
            pair = re.fullmatch(r'(\w+)=(' + NUMBER + ')', item)
            if not pair:
                raise SimOutputError(f'run {where} of {bench} printed {item!r}, not a figure')
            figures[pair.group(1)] = float(pair.group(2))
        found[where] = figures
    return found


def mismatch_runs(text, bench, source='the input'):
    """The mismatch summaries of one bench, as {where: {name: (least, greatest, sigma)}}.

    signoff sim prints 'BENCH WHERE mismatch: name=LOW..HIGH(sigma S), ...' for
    each point run with samples. An unreadable summary raises SimOutputError.
    """
    found = {}
    for where, body in bodies(text, bench, source, summary=True).items():
        figures = {}
        for item in body.split(', '):
            triple = re.fullmatch(rf'(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)', item)
            if not triple:
                raise SimOutputError(f'mismatch run {where} of {bench} printed {item!r}, not a range and sigma')
            figures[triple.group(1)] = tuple(float(triple.group(index)) for index in (2, 3, 4))
        found[where] = figures
    return found


def rows(text, source='the input'):
    """The verdict of every row that signoff sim printed, as {row: [(met, line)]} in the order printed.

    A line that begins 'row ' but does not read 'row NAME, met|missed ...'
    raises SimOutputError, so a verdict of another kind is never taken for one.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith('row '):
            continue
        match = re.fullmatch(r'row (\w+), (met|missed) (.*)', line.strip())
        if not match:
            raise SimOutputError(f'unreadable row line {line!r} in {source}')
        found.setdefault(match.group(1), []).append((match.group(2) == 'met', line.strip()))
    return found
