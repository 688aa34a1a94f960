import os
import sys
from pathlib import Path

import klayout.db as db

GUARD_MESSAGE = "uncombined parallel fingers"

# KLayout combines MOS devices whose lengths agree to about one part in a
# million. The guard takes lengths within this many um as equal, which is
# looser than KLayout at the lengths of this library, so it errs towards refusing.
LENGTH_TOLERANCE = 1e-6

USAGE = "usage: normalise.py REFERENCE CELL OUTPUT"


class NormaliseError(Exception):
    pass


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise NormaliseError(f"reference {path} is missing or not a file")
    try:
        text = path.read_bytes()
    except OSError as error:
        raise NormaliseError(f"reference {path} cannot be read: {error.strerror}") from None
    if not text.strip():
        raise NormaliseError(f"reference {path} is empty")

    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise NormaliseError(f"reference {path} cannot be read: {error}") from None
    if not any(True for _ in netlist.each_circuit()):
        raise NormaliseError(f"reference {path} holds no circuit")
    return netlist


# Copying the circuit into a new netlist would leave its device classes in the
# old one, and combine_devices then combines nothing (see the KLayout forum
# thread "LVS of fingered MOS devices against combined devices").
def keep_only(netlist, cell, path):
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        names = ", ".join(sorted(c.name for c in netlist.each_circuit()))
        raise NormaliseError(f"cell {cell} is not in {path}, which holds {names}")

    called = sorted({sub.circuit_ref().name for sub in circuit.each_subcircuit()})
    if called:
        raise NormaliseError(f"cell {cell} in {path} instantiates {', '.join(called)}, "
                             "and the normaliser takes flat references only")

    for other in [c for c in netlist.each_circuit() if c.name != circuit.name]:
        netlist.remove(other)
    return circuit


def terminal_net(device, terminals, name):
    if name not in terminals:
        return None
    net = device.net_for_terminal(terminals[name])
    return net.expanded_name() if net else None


def parallel_pairs(circuit):
    groups = {}
    pairs = []
    for device in circuit.each_device():
        device_class = device.device_class()
        terminals = {t.name: t.id() for t in device_class.terminal_definitions()}
        if not {"G", "S", "D"} <= terminals.keys():
            continue

        gate, source, drain, bulk = (terminal_net(device, terminals, name) for name in ("G", "S", "D", "B"))
        key = (device_class.name, gate, frozenset((source, drain)), bulk)
        length = device.parameter("L")
        for other, other_length in groups.get(key, []):
            if abs(length - other_length) <= LENGTH_TOLERANCE:
                pairs.append((other, device.expanded_name()))
        groups.setdefault(key, []).append((device.expanded_name(), length))
    return pairs


def refuse_parallel_fingers(netlist):
    for circuit in netlist.each_circuit():
        pairs = parallel_pairs(circuit)
        if pairs:
            listed = ", ".join(f"{a} and {b}" for a, b in pairs)
            raise NormaliseError(f"{GUARD_MESSAGE}: {listed} in {circuit.name}")


def normalise(reference, cell):
    netlist = read_reference(reference)
    circuit = keep_only(netlist, cell, reference)
    circuit.combine_devices()
    refuse_parallel_fingers(netlist)
    return netlist


def write_netlist(netlist, output, description):
    writer = db.NetlistSpiceWriter()
    writer.use_net_names = True
    writer.with_comments = False

    # written beside the target and moved into place, so a failed run leaves no partial file
    output = Path(output)
    part = output.with_name(f"{output.name}.{os.getpid()}.part")
    try:
        netlist.write(str(part), writer, description)
        os.replace(part, output)
    except (RuntimeError, OSError) as error:
        part.unlink(missing_ok=True)
        raise NormaliseError(f"cannot write {output}: {error}") from None


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    reference, cell, output = argv
    try:
        netlist = normalise(reference, cell)
        write_netlist(netlist, output, f"{cell} from {reference}, parallel fingers combined")
    except NormaliseError as error:
        print(f"normalise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
