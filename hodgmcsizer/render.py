"""Templates of the decks and scripts"""

from jinja2 import Environment, PackageLoader, StrictUndefined

SUFFIXES = "abcdefgh"


def environment():
    env = Environment(loader=PackageLoader("hodgmcsizer", "templates"), undefined=StrictUndefined,
                      keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    env.globals["suffix"] = SUFFIXES
    return env


def render(template_name, **values):
    return environment().get_template(template_name).render(**values)
