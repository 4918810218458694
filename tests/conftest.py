# Test configuration

def pytest_configure(config):
    config.addinivalue_line("markers", "simulation: runs ngspice on a small deck, under 30 s")
