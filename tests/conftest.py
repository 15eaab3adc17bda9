import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(__file__)))


def pytest_sessionfinish(session, exitstatus):
    import cases_build
    cases_build.remove()
