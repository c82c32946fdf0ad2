"""Running a deck in-process, and reading its printout and report, for the deck tests."""

import io
import re

import klayout.rdb as rdb


def run_deck(deck, options, tmp_path):
    """(status, printout) of the deck, with status 2 and the message for an input it cannot read."""
    given = {"report": str(tmp_path / "report.lyrdb"), **options}
    out = io.StringIO()
    try:
        status = deck.run(given, out)
    except deck.DeckError as error:
        return 2, str(error)
    return status, out.getvalue()


def fired(text, prefix):
    """Findings by rule in a printout, for rules named prefix.N."""
    counts = {}
    for line in text.splitlines():
        rule = re.match(rf"({prefix}\.\d): ", line)
        if rule:
            counts[rule.group(1)] = counts.get(rule.group(1), 0) + 1
    return counts


def report_items(path):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    return {category.name(): category.num_items() for category in database.each_category()}
