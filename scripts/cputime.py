#!/usr/bin/env python3
"""cputime.py - where the CPU time of one CI run goes, deck by deck.

Linux process accounting (accton, Debian package acct) writes one record for every process that
ends: its command name, parent, user and system time and elapsed time, but not its folder. A
sampler run beside the CI run reads /proc twice a second and keeps each process's folder and
command line; the report joins the two by process id and sums the CPU time by run folder, so
each ngspice run is named by the sign-off run folder it worked in (a process too short for the
sampler takes its parent's folder).

    python3 scripts/cputime.py watch MAP STOPFILE     sample /proc into MAP until STOPFILE exists
    python3 scripts/cputime.py report MAP ACCT ROOT   CPU and wall time by part of the run in ROOT

The report prints one line a part: CPU seconds, the count of processes, the longest process's
wall time and the part; then the total, which comes near GNU time's user and system time of the
run (146.8 against 147.5 CPU-minutes in one run: processes whose folder lies outside ROOT, as
apt's, are left out). It exits 1 on a missing or unreadable file, or on accounting records of
a format it does not read (only version 3 records are read).
"""
import collections
import os
import re
import struct
import sys
import time


def watch(mapfile, stopfile):
    seen = {}

    def scan():
        for d in os.listdir('/proc'):
            if not d.isdigit():
                continue
            try:
                with open(f'/proc/{d}/stat') as f:
                    s = f.read()
                rest = s[s.rindex(')') + 2:].split()
                key = (int(d), int(rest[19]))
                if key not in seen:
                    try:
                        cwd = os.readlink(f'/proc/{d}/cwd')
                    except OSError:
                        cwd = '?'
                    try:
                        with open(f'/proc/{d}/cmdline', 'rb') as f:
                            cmd = f.read().replace(b'\0', b' ').decode(errors='replace')[:300]
                    except OSError:
                        cmd = ''
                    seen[key] = [int(d), int(rest[1]), key[1], s[s.index('(') + 1:s.rindex(')')], cwd, cmd]
            except (OSError, ValueError, IndexError):
                pass  # the process ended between listdir and read

    def dump():
        with open(mapfile + '.tmp', 'w') as f:
            for v in seen.values():
                f.write('\t'.join(str(x).replace('\t', ' ').replace('\n', ' ') for x in v) + '\n')
        os.replace(mapfile + '.tmp', mapfile)

    last = 0
    while not os.path.exists(stopfile):
        scan()
        if time.time() - last > 10:
            dump()
            last = time.time()
        time.sleep(0.5)
    scan()
    dump()


def comp_t(v):
    """acct's comp_t: a 13-bit mantissa and a 3-bit base-8 exponent, in clock ticks"""
    return (v & 0x1fff) << (((v >> 13) & 7) * 3)


def read_acct(path):
    hz = os.sysconf('SC_CLK_TCK')
    data = open(path, 'rb').read()
    if len(data) % 64:
        raise ValueError(f'{path}: {len(data)} bytes, not a whole number of 64-byte records')
    recs = []
    for i in range(0, len(data), 64):
        r = data[i:i + 64]
        if r[1] != 3:
            raise ValueError(f'{path}: record {i // 64} is of version {r[1]}, not 3')
        pid, ppid = struct.unpack('<II', r[16:24])
        etime = struct.unpack('<f', r[28:32])[0] / hz
        ut, st = struct.unpack('<HH', r[32:36])
        comm = r[48:64].split(b'\0')[0].decode(errors='replace')
        recs.append(dict(pid=pid, ppid=ppid, comm=comm, cpu=(comp_t(ut) + comp_t(st)) / hz, wall=etime))
    return recs


def read_map(path):
    procs = {}
    for n, line in enumerate(open(path), 1):
        f = line.rstrip('\n').split('\t')
        if len(f) != 6:
            raise ValueError(f'{path}:{n}: {len(f)} fields, 6 are needed')
        procs[int(f[0])] = dict(ppid=int(f[1]), comm=f[3], cwd=f[4], cmd=f[5])
    return procs


def part(rec, cwd, root):
    """the part of the CI run that a process belongs to, from its folder; None outside ROOT"""
    if not cwd.startswith(root):
        return None
    rel = cwd[len(root):]
    m = re.match(r'/build/signoff/(\w+)/(.*)', rel)
    if m:
        conf, rest = m.groups()
        if conf != 'gannet':
            return f'signoff run signoff/{conf}.toml (all of it)'
        f = re.match(r'faults/(\w+)/', rest)
        if f:
            return f'planted fault {f.group(1)} (its rerun)'
        s = re.match(r'spec/(\w+)/([^/]+)(?:/(\w+))?', rest)
        if not s:
            return 'gannet: set-up, extraction, netlists'
        bench, run, sub = s.groups()
        if bench == 'whole':
            if 'sample' in run:
                return f'whole: mismatch samples at {run.split("_sample")[0]} (d_cosim deck)'
            return {'kit': f'whole: logic on kit-cell transistors, {run}',
                    'ramp': 'whole: the 1 ms ramp case, fast_hot',
                    'cosim': f'whole: logic through d_cosim, {run}'}.get(sub, f'whole: the bench command, {run}')
        if bench == 'startup':
            return 'startup, ' + ('1 ms ramp' if '0.001' in run else '1 us ramp')
        return f'{bench} ({"samples" if "sample" in run else "corners"})'
    if rel.startswith('/build/flow') or rec['comm'] in ('openroad', 'openroad.bin', 'klayout', 'klayout.bin'):
        return "the logic's flow (ORFS, OpenSTA, KLayout DRC)"
    if rel.startswith('/build/unknown'):
        return 'unknown-test'
    return f'the rest (builds, tests, signoff itself): {rec["comm"]}'


def report(mapfile, acctfile, root):
    procs = read_map(mapfile)
    recs = read_acct(acctfile)
    bypid = {r['pid']: r for r in recs}

    def cwd_of(pid, depth=0):
        p = procs.get(pid)
        if p and p['cwd'] != '?':
            return p['cwd']
        r = bypid.get(pid)
        if r and depth < 8:
            return cwd_of(r['ppid'], depth + 1)
        return ''

    groups = collections.defaultdict(lambda: [0.0, 0, 0.0])
    for r in recs:
        k = part(r, cwd_of(r['pid']), root)
        if k is None:
            continue
        g = groups[k]
        g[0] += r['cpu']
        g[1] += 1
        g[2] = max(g[2], r['wall'])
    total = sum(g[0] for g in groups.values())
    print(f'{"CPU s":>9} {"procs":>6} {"wall s":>8}  part')
    for k, g in sorted(groups.items(), key=lambda kv: -kv[1][0]):
        if g[0] >= 0.05:
            print(f'{g[0]:9.1f} {g[1]:6d} {g[2]:8.1f}  {k}')
    print(f'total {total:.1f} s of CPU = {total / 60:.1f} CPU-min')


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == 'watch':
            watch(argv[2], argv[3])
        elif len(argv) == 5 and argv[1] == 'report':
            report(argv[2], argv[3], os.path.realpath(argv[4]))
        else:
            print(__doc__.split('\n\n')[2], file=sys.stderr)
            return 1
    except (OSError, ValueError) as e:
        print(f'cputime: {e}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
