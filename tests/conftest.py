def pytest_unconfigure(config):
    reporter = config.pluginmanager.get_plugin("terminalreporter")
    if reporter is None:
        return
    stats = reporter.stats
    passed = len(stats.get("passed", []))
    failed = len(stats.get("failed", [])) + len(stats.get("error", []))
    misses = len(stats.get("xfailed", []))
    if misses:
        reporter.write_line(f"listed misses: {misses} expected failures, each named in tests/misses.rst")
    reporter.write_line(f"{passed} passed, {failed} failed")
