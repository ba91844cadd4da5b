"""rst records: a simple table under the hand-written text of a document"""

MARK = ".. table generated"


def grid(header, rows):
    """A simple rst table, columns two spaces apart."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def write_below_text(path, title, command, lines):
    """Keep the document's text above the mark, and put the generated table under it."""
    text = path.read_text().split(MARK, 1)[0] if path.exists() else f"{title}\n{'=' * len(title)}\n\n"
    path.write_text(f"{text}{MARK} by {command}\n\n" + "\n".join(lines) + "\n")
