def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice (select with -m ngspice, skip with -m 'not ngspice')")
