"""Test configuration"""


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs Magic on a generated cell; fails when Magic is missing")
