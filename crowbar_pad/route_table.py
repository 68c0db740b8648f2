# Route table of the datasheet

import argparse
import sys
from pathlib import Path

from crowbar_pad import markers

START = "<!-- route table: written by make routes from the GDS current check -->"
END = "<!-- end of route table -->"


def insert(text, table):
    """The document with the block between the markers replaced by the table."""
    return markers.insert(text, START, END, table, "route table")


def main():
    parser = argparse.ArgumentParser(description="write the route table into documents")
    parser.add_argument("table", type=Path)
    parser.add_argument("documents", type=Path, nargs="+")
    args = parser.parse_args()
    table = args.table.read_text()
    for document in args.documents:
        try:
            document.write_text(insert(document.read_text(), table))
        except ValueError as error:
            sys.exit(f"route_table: {document}: {error}")
        print(f"route_table: wrote the route table into {document}")


if __name__ == "__main__":
    main()
