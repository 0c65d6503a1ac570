"""Temporary input files for tests"""

import os
import tempfile
import unittest


class FileTestCase(unittest.TestCase):
    """A test case that writes its inputs to temporary files."""

    suffix = ".txt"

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=self.suffix, delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name
