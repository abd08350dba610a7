"""Build each reStructuredText file given with docutils and fail on any warning or error."""
import io
import sys

import docutils.core
import docutils.utils

failed = 0
for path in sys.argv[1:]:
    messages = io.StringIO()
    try:
        with open(path, encoding="utf-8") as source:
            text = source.read()
        docutils.core.publish_doctree(
            text,
            source_path=path,
            settings_overrides={"warning_stream": messages, "report_level": 2, "halt_level": 5},
        )
    except (OSError, docutils.utils.SystemMessage) as error:
        messages.write(f"{error}\n")
    if messages.getvalue().strip():
        print(f"{path}: does not build cleanly\n{messages.getvalue().rstrip()}")
        failed += 1
    else:
        print(f"{path}: builds")
if not sys.argv[1:]:
    print("no documents given")
    failed = 1
sys.exit(1 if failed else 0)
