import importlib.util
import os

HERE = os.path.dirname(os.path.abspath(__file__))


# The bias block's reader serves the buffer's benches too. It is loaded by
# path, because CACE imports every script under the one name user_script.
def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reader = load("bias_figures", os.path.join(HERE, "..", "..", "bias", "scripts", "figures.py"))
read_figures = reader.read_figures


def postprocess(results, conditions):
    return reader.postprocess(results, conditions)
