from model.parameters import Parameters, ParameterError, load, save
from model.loop import Run, simulate
from model.case import step_case
