# Wire resistance for extracted blocks

import re
import sys

RESISTORS = ('rppd', 'rsil', 'rhigh')


def read_wires(path):
    """Read `net = ohms` lines, and `net/other = ohms` for resistor terminals, written by a layout script."""
    wires = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = re.fullmatch(r'(\w+(?:/\w+)?)\s*=\s*([-+0-9.eE]+)', line)
            if not match:
                raise ValueError(f'{path}:{number}: not a `net = ohms` line: {line!r}')
            ohms = float(match.group(2))
            if not ohms > 0:
                raise ValueError(f'{path}:{number}: resistance must be positive: {line!r}')
            wires[match.group(1)] = ohms
    if not wires:
        raise ValueError(f'{path}: no resistances')
    return wires


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def insert_wires(wires, netlist):
    """Put each array's emitter resistance between its emitters and its net.

    An array is every npn13G2 that shares both its emitter net and its base net,
    so the two halves of a quad get separate resistors, as drawn. An entry named
    net/other goes in series with the terminal on net of every kit resistor
    between net and other.
    """
    emitters = {net: ohms for net, ohms in wires.items() if '/' not in net}
    terminals = {tuple(key.split('/')): ohms for key, ohms in wires.items() if '/' in key}
    lines = join_continuations(netlist)
    arrays = {}
    ends = {}
    output = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in 'xX' and fields[5].lower() == 'npn13g2':
            emitter, base = fields[3], fields[2]
            if emitter in emitters:
                node = f'{emitter}_wire_{base}'
                arrays[(emitter, base)] = node
                fields[3] = node
                line = ' '.join(fields)
        elif len(fields) >= 5 and fields[0][0] in 'xX' and fields[4].lower() in RESISTORS:
            for index, other in ((1, fields[2]), (2, fields[1])):
                if (fields[index], other) in terminals:
                    node = f'{fields[index]}_wire_{other}'
                    ends[(fields[index], other)] = node
                    fields[index] = node
                    line = ' '.join(fields)
                    break
        output.append(line)

    missing = sorted(set(emitters) - {emitter for emitter, _ in arrays})
    if missing:
        raise ValueError(f'no npn13G2 emitter on {", ".join(missing)} in the netlist')
    missing = sorted(set(terminals) - set(ends))
    if missing:
        pairs = ', '.join(f'{net} and {other}' for net, other in missing)
        raise ValueError(f'no resistor between {pairs} in the netlist')
    last = [index for index, line in enumerate(output) if line.strip().lower().startswith('.ends')]
    if len(last) != 1:
        raise ValueError(f'expected one .ends in the netlist, found {len(last)}')

    # add one resistor per array and per resistor terminal before .ends
    resistors = [f'Rwire_{emitter}_{base} {node} {emitter} {wires[emitter]}'
                 for (emitter, base), node in sorted(arrays.items())]
    added = ['* emitter wire resistance counted by the layout script'] + resistors if resistors else []
    if ends:
        wired = [f'Rwire_{net}_{other} {node} {net} {terminals[(net, other)]}'
                 for (net, other), node in sorted(ends.items())]
        added += ['* resistor terminal wire resistance from the layout script'] + wired
        resistors += wired
    output[last[0]:last[0]] = added
    return '\n'.join(output) + '\n', resistors


def main(arguments):
    if len(arguments) != 3:
        sys.exit('usage: wires.py NAME_wires.txt extracted.spice output.spice')
    wires_path, netlist_path, output_path = arguments
    wires = read_wires(wires_path)
    with open(netlist_path) as handle:
        text, resistors = insert_wires(wires, handle.read())
    with open(output_path, 'w') as handle:
        handle.write(text)
    for resistor in resistors:
        print(f'wires: {resistor}')
    print(f'wires: wrote {output_path}')


if __name__ == '__main__':
    main(sys.argv[1:])
