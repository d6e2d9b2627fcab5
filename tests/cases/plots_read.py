#!/usr/bin/env python3
# Readers of doc/plots.py, from the command line

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "doc"))
import plots  # noqa: E402


class Drawing(Exception):
    pass


# Stop a plot where its drawing starts
# Everything that a plot reads before that point has then been accepted.
def refuse_drawing():
    raise Drawing()


def cells(path, heading, name):
    table = plots.read_section_table(path, heading)
    if table is None:
        raise plots.PlotError("%s: section missing" % heading)
    header, rows = table
    index = plots.column(header, name, heading)
    return [row[index] for row in rows]


def main(arguments):
    plots.pyplot = refuse_drawing
    command = arguments[0] if arguments else ""

    if command == "table" and len(arguments) == 3:
        table = plots.read_section_table(arguments[1], arguments[2])
        if table is None:
            print("none")
        else:
            header, rows = table
            for row in [header] + rows:
                print(" | ".join(row))
    elif command == "column" and len(arguments) == 4:
        print(" ".join("%g" % plots.number(cell, arguments[2]) for cell in cells(*arguments[1:])))
    elif command == "model" and len(arguments) == 4:
        print(" ".join("%g" % plots.model_value(cell, arguments[2]) for cell in cells(*arguments[1:])))
    elif command in ("linearity", "dead_times") and len(arguments) == 2:
        function = plots.plot_linearity if command == "linearity" else plots.plot_dead_times
        try:
            function(arguments[1], os.devnull)
        except Drawing:
            print("read")
    elif command == "waves" and len(arguments) >= 3:
        data = plots.read_waves(arguments[1], arguments[2:])
        print(len(data[arguments[2]]))
        for name in arguments[2:]:
            print("%s %g %g" % (name, data[name][0], data[name][-1]))
    else:
        print("usage: plots_read.py table DOC HEADING | column DOC HEADING NAME | model DOC HEADING NAME"
              " | linearity DOC | dead_times DOC | waves FILE NAME...", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except plots.PlotError as error:
        print("error: %s" % error)
        sys.exit(1)
