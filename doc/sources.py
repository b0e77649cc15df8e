"""Source folders as the generated documents name them"""

import os


class SourceError(Exception):
    pass


def project_path(path):
    """A folder named from the root of the project clone that holds it."""
    absolute = os.path.abspath(path)
    folder = absolute
    while True:
        if os.path.isfile(os.path.join(folder, "signoff", "damsel.toml")):
            return os.path.relpath(absolute, folder)
        parent = os.path.dirname(folder)
        if parent == folder:
            raise SourceError(f"{path} lies in no clone of the project, so the document could not name it")
        folder = parent
