"""Simple reStructuredText tables for the generated results files"""


def simple_table(header, rows):
    """Lines of a simple table with one column per header item."""
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]
