"""Read the figures that `signoff sim CONFIG BENCH` prints for each run.

signoff sim prints one line for each run of a bench, 'BENCH WHERE: name=value,
name=value', where WHERE is the corner and any 'at' values (tt, tt vc=1.4).
Lines of other benches and the row lines are left alone.
"""
import re

NUMBER = r'[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?'


class SimOutputError(Exception):
    pass


def runs(text, bench, source='the input'):
    """The figures of every run of one bench, as {where: {name: value}} in the order printed.

    A line that names the bench but cannot be read, a run that printed an error
    or a non-number, a mismatch summary (which gives ranges, not figures), a
    run printed twice or no run at all raises SimOutputError.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + ' '):
            continue
        match = re.fullmatch(re.escape(bench) + r' (\S+(?: \S+=\S+)*): (.*)', line.strip())
        if not match:
            raise SimOutputError(f'unreadable line {line!r} in {source}')
        where, body = match.groups()
        if 'mismatch' in where:
            raise SimOutputError(f'{bench} ran mismatch samples, whose ranges are not read here: {line!r}')
        figures = {}
        for item in body.split(', '):
            pair = re.fullmatch(r'(\w+)=(' + NUMBER + ')', item)
            if not pair:
                raise SimOutputError(f'run {where} of {bench} printed {item!r}, not a figure')
            figures[pair.group(1)] = float(pair.group(2))
        if where in found:
            raise SimOutputError(f'run {where} of {bench} is printed twice in {source}')
        found[where] = figures
    if not found:
        raise SimOutputError(f'no run of the {bench} bench in {source}')
    return found


def mismatch_runs(text, bench, source='the input'):
    """The mismatch summaries of one bench, as {where: {name: (least, greatest, sigma)}}.

    signoff sim prints 'BENCH WHERE mismatch: name=LOW..HIGH(sigma S), ...' for
    each point run with samples. An unreadable summary, a point printed twice
    or no summary at all raises SimOutputError.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + ' ') or ' mismatch: ' not in line:
            continue
        match = re.fullmatch(re.escape(bench) + r' (\S+(?: \S+=\S+)*) mismatch: (.*)', line.strip())
        if not match:
            raise SimOutputError(f'unreadable mismatch line {line!r} in {source}')
        where, body = match.groups()
        figures = {}
        for item in body.split(', '):
            triple = re.fullmatch(rf'(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)', item)
            if not triple:
                raise SimOutputError(f'mismatch run {where} of {bench} printed {item!r}, not a range and sigma')
            figures[triple.group(1)] = tuple(float(triple.group(index)) for index in (2, 3, 4))
        if where in found:
            raise SimOutputError(f'mismatch run {where} of {bench} is printed twice in {source}')
        found[where] = figures
    if not found:
        raise SimOutputError(f'no mismatch summary of the {bench} bench in {source}')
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
