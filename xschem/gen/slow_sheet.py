# Schematic and symbol writer

HEADER = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']

FET_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# Pin offsets from the symbol origin
PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'D': (20, 30), 'G': (-20, 0), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'mim': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}

FETS = ('nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_lvt')
PIN_SYMBOLS = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}


def fet(model, name, drain, gate, source, body, width, length, note, fingers=1):
    return (model, name, [drain, gate, source, body], {'W': width, 'L': length, 'nf': fingers}, note)


def resistor(name, plus, minus, body, width, length, note):
    return ('res_high_po', name, [plus, minus, body], {'W': width, 'L': length}, note)


def mim(name, top, bottom, width, length, note):
    return ('cap_mim_m3_1', name, [top, bottom], {'W': width, 'L': length}, note)


def wire_load(name, net, ground, value):
    return ('capa', name, [net, ground], {'value': value}, 'estimated wire load')


def component(kind, name, params):
    if kind in FETS:
        attrs = (f'name={name} W={params["W"]} L={params["L"]} nf={params["nf"]} mult=1 '
                 f'{FET_AREAS} model={kind} spiceprefix=X')
        return f'sky130_fd_pr/{kind}.sym', attrs, PINS['nfet' if kind.startswith('n') else 'pfet'], 'DGSB'
    if kind == 'res_high_po':
        attrs = f'name={name} W={params["W"]} L={params["L"]} model=res_high_po spiceprefix=X mult=1'
        return 'sky130_fd_pr/res_high_po.sym', attrs, PINS['res'], ('P', 'M', 'B')
    if kind == 'cap_mim_m3_1':
        attrs = f'name={name} model=cap_mim_m3_1 W={params["W"]} L={params["L"]} MF=1 spiceprefix=X'
        return 'sky130_fd_pr/cap_mim_m3_1.sym', attrs, PINS['mim'], ('c0', 'c1')
    if kind == 'capa':
        attrs = f'name={name} m=1 value={params["value"]} footprint=1206 device="ceramic capacitor"'
        return 'capa.sym', attrs, PINS['capa'], ('p', 'm')
    raise ValueError(f'unknown device kind {kind}')


def text(x, y, body, size):
    return f'T {{{body}}} {x} {y} 0 0 {size} {size} {{}}'


def schematic(path, ports, devices, notes=(), columns=6):
    lines = list(HEADER)
    labels = 0

    # Place the ports in port order
    for index, (direction, net) in enumerate(ports):
        lines.append(f'C {{{PIN_SYMBOLS[direction]}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}')

    # Place devices on a grid, labels on their pins
    for index, (kind, name, nets, params, note) in enumerate(devices):
        x = (index % columns) * 320
        y = (index // columns) * 260
        symbol_name, attrs, pins, order = component(kind, name, params)
        lines.append(f'C {{{symbol_name}}} {x} {y} 0 0 {{{attrs}}}')
        for pin, net in zip(order, nets):
            dx, dy = pins[pin]
            labels += 1
            lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels} lab={net}}}')
        lines.append(text(x - 30, y + 50, note, 0.2))

    # Add the sheet notes below the grid
    rows = (len(devices) + columns - 1) // columns
    for index, note in enumerate(notes):
        lines.append(text(-300, rows * 260 + 40 + index * 60, note, 0.3))

    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


def symbol(path, ports):
    left = [port for port in ports if port[0] == 'in']
    right = [port for port in ports if port[0] != 'in']
    height = max(len(left), len(right)) * 20 + 20
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             f'L 4 -60 -20 60 -20 {{}}', f'L 4 60 -20 60 {height} {{}}',
             f'L 4 60 {height} -60 {height} {{}}', f'L 4 -60 {height} -60 -20 {{}}']

    # Draw inputs on the left, outputs and supplies on the right
    y_left = y_right = 0
    for direction, net in ports:
        if direction == 'in':
            y, y_left = y_left, y_left + 20
            lines.append(f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir=in}}')
            lines.append(f'L 7 -80 {y} -60 {y} {{}}')
            lines.append(f'T {{{net}}} -55 {y - 4} 0 0 0.2 0.2 {{}}')
        else:
            y, y_right = y_right, y_right + 20
            lines.append(f'B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={net} dir={direction}}}')
            lines.append(f'L 7 60 {y} 80 {y} {{}}')
            lines.append(f'T {{{net}}} 55 {y - 4} 0 1 0.2 0.2 {{}}')

    lines.append(f'T {{@symname}} -30 {height + 5} 0 0 0.25 0.25 {{}}')
    lines.append(f'T {{@name}} -30 -40 0 0 0.25 0.25 {{}}')
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
