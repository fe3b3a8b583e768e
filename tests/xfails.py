import os


def pytest_collection_finish(session):
    with open(os.environ["XFAILS_OUT"], "w") as out:
        for item in session.items:
            for mark in item.iter_markers("xfail"):
                strict = mark.kwargs.get("strict", False)
                reason = " ".join(mark.kwargs.get("reason", "").split())
                out.write(f"{item.nodeid}\t{strict}\t{reason}\n")
