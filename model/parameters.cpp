#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "ermin_model.h"

namespace ermin {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool whole_name(const std::string& name) {
  if (name.empty()) return false;
  return std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

double number(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw std::runtime_error(where + ": '" + text + "' is not a number");
  }
  if (used != text.size() || !std::isfinite(value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
  return value;
}

// "prefix<index>" names, such as line_data_ps_at_256
bool indexed(const std::string& name, const std::string& prefix, int* index) {
  if (name.size() <= prefix.size() || name.compare(0, prefix.size(), prefix) != 0) return false;
  const std::string digits = name.substr(prefix.size());
  if (!std::all_of(digits.begin(), digits.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); })) return false;
  *index = std::stoi(digits);
  return true;
}

}  // namespace

double CodeTable::at(double code) const {
  if (delay_ps.size() < 2) throw std::logic_error("a code table needs at least two codes");
  if (code < first() || code > last()) throw std::out_of_range("code " + std::to_string(code) + " outside the table");
  auto upper = delay_ps.lower_bound(static_cast<int>(std::ceil(code)));
  if (upper->first == code) return upper->second;
  auto lower = std::prev(upper);
  const double share = (code - lower->first) / (upper->first - lower->first);
  return lower->second + share * (upper->second - lower->second);
}

Parameters parse_parameters(const std::string& text, const std::string& origin) {
  Parameters p;
  std::map<std::string, double*> scalars = {
      {"bitrate", &p.bitrate},
      {"vdd_v", &p.vdd_v},
      {"temperature_c", &p.temperature_c},
      {"transmitter_swing_v", &p.transmitter_swing_v},
      {"transmitter_edge_ps", &p.transmitter_edge_ps},
      {"transmitter_source_ohm", &p.transmitter_source_ohm},
      {"receiver_resistance_ohm", &p.receiver_resistance_ohm},
      {"receiver_capacitance_ff", &p.receiver_capacitance_ff},
      {"ctle_gain", &p.ctle_gain},
      {"sampler_aperture_ps", &p.sampler_aperture_ps},
      {"sampler_trim_step_mv", &p.sampler_trim_step_mv},
      {"sampler_offset_sigma_mv", &p.sampler_offset_sigma_mv},
      {"sampler_noise_mv", &p.sampler_noise_mv},
      {"sampler_resolve_ps", &p.sampler_resolve_ps},
      {"sampler_regeneration_ps", &p.sampler_regeneration_ps},
      {"sampler_input_ff", &p.sampler_input_ff},
      {"jitter_ps", &p.jitter_ps},
      {"clock_data_ps", &p.clock_data_ps},
      {"clock_edge_ps", &p.clock_edge_ps},
      {"clock_spacing_data_ps", &p.clock_spacing_data_ps},
      {"clock_spacing_edge_ps", &p.clock_spacing_edge_ps},
      {"phase_trim_even_step_ps", &p.phase_trim_even_step_ps},
      {"phase_trim_odd_step_ps", &p.phase_trim_odd_step_ps},
      {"phase_skew_sigma_ps", &p.phase_skew_sigma_ps},
  };
  const std::map<std::string, double*> coefficients = {
      {"path_per_v", &p.path_per_v},
      {"path_per_c", &p.path_per_c},
      {"range_per_v", &p.range_per_v},
      {"range_per_c", &p.range_per_c},
  };
  struct Table {
    std::string prefix;
    std::map<int, double>* values;
  };
  std::map<int, double> zeros, poles;
  const std::vector<Table> tables = {
      {"line_data_ps_at_", &p.line_data.delay_ps},
      {"line_edge_ps_at_", &p.line_edge.delay_ps},
      {"deskew_ps_at_", &p.deskew.delay_ps},
      {"ctle_zero_hz_", &zeros},
      {"ctle_pole_hz_", &poles},
  };

  std::set<std::string> seen;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = origin + " line " + std::to_string(number_of_line);
    line = trim(line);
    if (line.empty() || line[0] == '#') continue;
    const auto equals = line.find('=');
    if (equals == std::string::npos) throw std::runtime_error(where + ": no '=' in '" + line + "'");
    const std::string name = trim(line.substr(0, equals));
    const std::string value_text = trim(line.substr(equals + 1));
    if (!whole_name(name)) throw std::runtime_error(where + ": bad name '" + name + "'");
    if (!seen.insert(name).second) throw std::runtime_error(where + ": " + name + " given twice");
    const double value = number(value_text, where);

    if (auto found = scalars.find(name); found != scalars.end()) {
      *found->second = value;
      continue;
    }
    if (auto found = coefficients.find(name); found != coefficients.end()) {
      *found->second = value;
      continue;
    }
    bool placed = false;
    for (const auto& table : tables) {
      int index = 0;
      if (indexed(name, table.prefix, &index)) {
        (*table.values)[index] = value;
        placed = true;
        break;
      }
    }
    if (!placed) throw std::runtime_error(where + ": unknown parameter " + name);
  }

  std::vector<std::string> missing;
  for (const auto& [name, _] : scalars)
    if (!seen.count(name)) missing.push_back(name);
  int coefficients_given = 0;
  for (const auto& [name, _] : coefficients) coefficients_given += seen.count(name);
  if (coefficients_given > 0)
    for (const auto& [name, _] : coefficients)
      if (!seen.count(name)) missing.push_back(name);
  p.drift_coefficients = coefficients_given > 0;
  for (const auto& table : tables) {
    const bool ctle = table.prefix.rfind("ctle_", 0) == 0;
    if (table.values->size() < (ctle ? 1u : 2u)) missing.push_back(table.prefix + "<code>");
  }
  if (!missing.empty()) {
    std::string list;
    for (const auto& name : missing) list += (list.empty() ? "" : ", ") + name;
    throw std::runtime_error(origin + ": missing " + list);
  }

  for (const auto& [_, value] : zeros) p.ctle_zeros_hz.push_back(value);
  for (const auto& [_, value] : poles) p.ctle_poles_hz.push_back(value);
  auto positive = [&](double value, const std::string& name) {
    if (!(value > 0)) throw std::runtime_error(origin + ": " + name + " must be positive");
  };
  positive(p.bitrate, "bitrate");
  positive(p.transmitter_swing_v, "transmitter_swing_v");
  positive(p.receiver_resistance_ohm, "receiver_resistance_ohm");
  positive(p.ctle_gain, "ctle_gain");
  for (double f : p.ctle_zeros_hz) positive(f, "every CTLE zero");
  for (double f : p.ctle_poles_hz) positive(f, "every CTLE pole");
  if (p.ctle_poles_hz.size() < p.ctle_zeros_hz.size()) throw std::runtime_error(origin + ": the CTLE has more zeros than poles");
  if (p.line_data.first() != 0 || p.line_edge.first() != 0 || p.deskew.first() != 0)
    throw std::runtime_error(origin + ": every code table starts at code 0");
  return p;
}

Parameters load_parameters(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return parse_parameters(text.str(), path);
}

}  // namespace ermin
