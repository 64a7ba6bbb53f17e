#include "flow/VddBuild.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "util/Error.h"

namespace wulk::flow {

namespace {

const char *const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// The delay must fall as VDD rises at every point; a transition may level off or turn up slightly
// (a small load driven from a slow input ramp follows the ramp), so its samples need not fall, but
// its fit must still meet the form's constraints.
bool falls(const std::string &table) { return table == "cell_rise" || table == "cell_fall"; }

std::string arcName(const NldmArc &a, const std::string &cell) { return cell + "/" + a.related_pin + "->" + a.pin; }

bool sameGrid(const std::vector<double> &a, const std::vector<double> &b) {
  if (a.size() != b.size()) return false;
  for (std::size_t i = 0; i < a.size(); ++i)
    if (std::fabs(a[i] - b[i]) > 1e-9 * std::max(std::fabs(a[i]), std::fabs(b[i]))) return false;
  return true;
}

}  // namespace

VddFitResult fitVdd(const VddMeasurements &m, const VddFitSpec &f, const std::string &model_set,
                    const std::set<std::string> &left_out, double rel, double abs_s) {
  VddFitResult out;
  std::vector<fit::Form> forms;
  for (const auto &name : f.forms) forms.push_back(fit::formFromString(name));
  const VddVoltage &grid = f.gridSample();
  auto commonAt = [&](const std::string &corner) -> const std::map<std::string, CellMeasurement> & {
    auto it = m.common.find(corner);
    if (it == m.common.end()) throw Error("VDD-sweep measurements hold no common grid at " + corner);
    return it->second.char_results.at(model_set).at("extracted");
  };
  const auto &grid_cells = commonAt(grid.corner);

  // The samples of each arc: every sample corner where the arc did not miss gate c.
  struct ArcSamples {
    ArcFit fit;
    std::vector<const NldmArc *> at;   // per used corner
  };
  std::vector<ArcSamples> arcs;
  for (const auto &[cell, cm] : grid_cells)
    for (std::size_t k = 0; k < cm.arcs.size(); ++k) {
      const NldmArc &g = cm.arcs[k];
      ArcSamples as;
      as.fit.cell = cell;
      as.fit.related_pin = g.related_pin;
      as.fit.pin = g.pin;
      as.fit.timing_sense = g.timing_sense;
      as.fit.index_1_s = g.index_1_s;
      as.fit.index_2_F = g.index_2_F;
      as.fit.side_inputs = g.side_inputs;
      const std::string key = cell + "/" + g.related_pin + "/" + g.pin;
      for (const auto &s : f.samples) {
        if (left_out.count(s.corner + "|" + key)) continue;
        const auto &cells = commonAt(s.corner);
        auto c = cells.find(cell);
        if (c == cells.end() || k >= c->second.arcs.size())
          throw Error("VDD-sweep measurements hold no common-grid arc " + arcName(g, cell) + " at " + s.corner);
        const NldmArc &a = c->second.arcs[k];
        if (a.related_pin != g.related_pin || a.pin != g.pin || !sameGrid(a.index_1_s, g.index_1_s) ||
            !sameGrid(a.index_2_F, g.index_2_F))
          throw Error("arc " + arcName(g, cell) + ": the common grid at " + s.corner + " is not the one at " + grid.corner);
        if (a.timing_sense != g.timing_sense)
          throw Error("arc " + arcName(g, cell) + ": timing_sense " + a.timing_sense + " at " + s.corner + " but " +
                      g.timing_sense + " at " + grid.corner);
        as.fit.corners.push_back(s.corner);
        as.fit.voltages_V.push_back(s.voltage_V);
        as.at.push_back(&a);
      }
      arcs.push_back(as);
    }

  // Leave-one-voltage-out for every form over every arc, table and point: the choice of form.
  int most_parameters = 0;
  for (fit::Form form : forms) most_parameters = std::max(most_parameters, fit::parameterCount(form));
  for (const auto &as : arcs)
    if (static_cast<int>(as.at.size()) <= most_parameters)
      out.not_held_out.push_back(as.fit.cell + "/" + as.fit.related_pin + "->" + as.fit.pin + " (" +
                                 std::to_string(as.at.size()) + " sample voltages)");
  for (fit::Form form : forms) {
    auto &per_table = out.holdout[fit::toString(form)];
    for (const auto &as : arcs) {
      // Leaving one of three samples out leaves fewer samples than a form's parameters: such an arc
      // (its other voltages left out by gate c) cannot have one left out at all, for any form.
      if (static_cast<int>(as.at.size()) <= fit::parameterCount(form)) continue;
      const std::size_t n = as.fit.index_1_s.size() * as.fit.index_2_F.size();
      for (const char *table : kTables) {
        HoldOutStats &st = per_table[table];
        for (std::size_t p = 0; p < n; ++p) {
          std::vector<double> t;
          for (const NldmArc *a : as.at) t.push_back(a->tables_s.at(table).at(p));
          const std::string where = "cell(" + as.fit.cell + ")/pin(" + as.fit.pin + ")/timing(" + as.fit.related_pin +
                                    ")/" + table + "[" + std::to_string(p / as.fit.index_2_F.size()) + "][" +
                                    std::to_string(p % as.fit.index_2_F.size()) + "]";
          try {
            for (const auto &h : fit::leaveOneOut(form, as.fit.voltages_V, t, where, falls(table))) {
              st.rel.push_back(h.relError());
              st.abs_s.push_back(h.absError());
              const double allowed = std::max(rel * std::fabs(h.sample), abs_s);
              const double ratio = std::fabs(h.absError()) / allowed;
              if (fit::withinLimit(h.predicted, h.sample, rel, abs_s)) ++st.within;
              if (ratio > st.worst_ratio) {
                st.worst_ratio = ratio;
                char b[64];
                std::snprintf(b, sizeof b, " left out at %.2f V", h.v);
                st.worst_where = where + b;
              }
            }
          } catch (const fit::FitError &e) {
            ++st.failed;
            if (st.first_failure.empty()) st.first_failure = e.what();
          }
        }
      }
    }
  }
  // The form with the most left-out points within the limit over every table kind (a fit the form
  // could not make counts as a miss); of equals, the one with fewer failed fits, then the one whose
  // worst point is nearest the limit.
  int best_within = -1, best_failed = 0, best_total = 0;
  double best_worst = std::numeric_limits<double>::infinity();
  for (fit::Form form : forms) {
    int within = 0, failed = 0, total = 0;
    double worst = 0.0;
    for (const auto &[table, st] : out.holdout[fit::toString(form)]) {
      within += st.within;
      failed += st.failed;
      total += static_cast<int>(st.rel.size()) + st.failed;
      worst = std::max(worst, st.worst_ratio);
    }
    if (within > best_within || (within == best_within && failed < best_failed) ||
        (within == best_within && failed == best_failed && worst < best_worst)) {
      best_within = within;
      best_failed = failed;
      best_total = total;
      best_worst = worst;
      out.chosen = fit::toString(form);
    }
  }
  {
    char b[200];
    std::snprintf(b, sizeof b, "%d of %d left-out points within the limit, %d fits it could not make, worst judged "
                  "point at %.3g times the limit", best_within, best_total, best_failed, best_worst);
    out.choice_reason = b;
  }

  // The chosen form, fitted to every sample of each point.
  const fit::Form chosen = fit::formFromString(out.chosen);
  for (auto &as : arcs) {
    const std::size_t n = as.fit.index_1_s.size() * as.fit.index_2_F.size();
    const std::string name = as.fit.cell + "/" + as.fit.related_pin + "->" + as.fit.pin;
    try {
      if (static_cast<int>(as.at.size()) < fit::parameterCount(chosen))
        throw fit::FitError(name, "fewer sample voltages (" + std::to_string(as.at.size()) + ") than the " +
                                      out.chosen + " form has parameters (" +
                                      std::to_string(fit::parameterCount(chosen)) + ")");
      for (const char *table : kTables) {
        auto &fits = as.fit.fits[table];
        for (std::size_t p = 0; p < n; ++p) {
          std::vector<double> t;
          for (const NldmArc *a : as.at) t.push_back(a->tables_s.at(table).at(p));
          const std::string where = "cell(" + as.fit.cell + ")/pin(" + as.fit.pin + ")/timing(" +
                                    as.fit.related_pin + ")/" + table + "[" +
                                    std::to_string(p / as.fit.index_2_F.size()) + "][" +
                                    std::to_string(p % as.fit.index_2_F.size()) + "]";
          if (!falls(table))
            for (std::size_t i = 1; i < t.size(); ++i)
              if (!(t[i] < t[i - 1])) {
                char b[160];
                std::snprintf(b, sizeof b, " rises from %.2f to %.2f V (%.4g to %.4g ps)", as.fit.voltages_V[i - 1],
                              as.fit.voltages_V[i], t[i - 1] * 1e12, t[i] * 1e12);
                out.transitions_not_falling.push_back(where + b);
                break;
              }
          fit::Fit ft = fit::fitPoint(chosen, as.fit.voltages_V, t, where, falls(table));
          // The fit must meet its own samples within the judging limit.
          for (std::size_t i = 0; i < t.size(); ++i) {
            const double y = ft.at(as.fit.voltages_V[i], where);
            if (!fit::withinLimit(y, t[i], rel, abs_s)) {
              char b[200];
              std::snprintf(b, sizeof b, "the %s fit misses its own sample at %.2f V: %.4g ps against %.4g ps",
                            out.chosen.c_str(), as.fit.voltages_V[i], y * 1e12, t[i] * 1e12);
              throw fit::FitError(where, where + ": " + b);
            }
          }
          fits.push_back(ft);
        }
      }
      out.arcs.push_back(as.fit);
    } catch (const fit::FitError &e) {
      out.not_fitted[name] = e.what();
    }
  }
  return out;
}

NldmArc arcAtVoltage(const ArcFit &a, double voltage_V) {
  NldmArc out;
  out.related_pin = a.related_pin;
  out.pin = a.pin;
  out.timing_sense = a.timing_sense;
  out.index_1_s = a.index_1_s;
  out.index_2_F = a.index_2_F;
  out.side_inputs = a.side_inputs;
  for (const auto &[table, fits] : a.fits) {
    auto &v = out.tables_s[table];
    for (std::size_t p = 0; p < fits.size(); ++p) {
      const std::string where = "cell(" + a.cell + ")/pin(" + a.pin + ")/timing(" + a.related_pin + ")/" + table +
                                "[" + std::to_string(p / a.index_2_F.size()) + "][" +
                                std::to_string(p % a.index_2_F.size()) + "]";
      v.push_back(fits[p].at(voltage_V, where));
    }
  }
  return out;
}

std::string vddPlotSvg(const std::string &title, const fit::Fit &curve, const std::vector<std::pair<double, double>> &samples,
                       const std::vector<std::pair<double, double>> &direct) {
  const double W = 480, H = 320, L = 70, R = 20, T = 40, B = 50;
  double vlo = curve.vmin, vhi = curve.vmax, tlo = std::numeric_limits<double>::infinity(), thi = 0.0;
  std::vector<std::pair<double, double>> line;
  const int n = 60;
  for (int i = 0; i <= n; ++i) {
    const double v = curve.vmin + (curve.vmax - curve.vmin) * i / n;
    line.emplace_back(v, curve.at(v, title));
  }
  const std::vector<std::pair<double, double>> *sets[] = {&line, &samples, &direct};
  for (const auto *set : sets)
    for (const auto &[v, t] : *set) {
      vlo = std::min(vlo, v);
      vhi = std::max(vhi, v);
      tlo = std::min(tlo, t);
      thi = std::max(thi, t);
    }
  const double pad = 0.05 * (thi - tlo);
  tlo -= pad;
  thi += pad;
  auto X = [&](double v) { return L + (W - L - R) * (v - vlo) / (vhi - vlo); };
  auto Y = [&](double t) { return H - B - (H - T - B) * (t - tlo) / (thi - tlo); };
  char b[256];
  std::string s = "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"480\" height=\"320\" font-family=\"sans-serif\" "
                  "font-size=\"11\">\n<rect width=\"480\" height=\"320\" fill=\"white\"/>\n";
  std::string esc;
  for (char c : title) esc += c == '<' ? "&lt;" : c == '>' ? "&gt;" : c == '&' ? "&amp;" : std::string(1, c);
  s += "<text x=\"240\" y=\"18\" text-anchor=\"middle\" font-size=\"12\">" + esc + "</text>\n";
  std::snprintf(b, sizeof b, "<line x1=\"%g\" y1=\"%g\" x2=\"%g\" y2=\"%g\" stroke=\"black\"/>\n", L, H - B, W - R, H - B);
  s += b;
  std::snprintf(b, sizeof b, "<line x1=\"%g\" y1=\"%g\" x2=\"%g\" y2=\"%g\" stroke=\"black\"/>\n", L, T, L, H - B);
  s += b;
  for (int i = 0; i <= 4; ++i) {
    const double v = vlo + (vhi - vlo) * i / 4, t = tlo + (thi - tlo) * i / 4;
    std::snprintf(b, sizeof b, "<text x=\"%g\" y=\"%g\" text-anchor=\"middle\">%.2f</text>\n", X(v), H - B + 15, v);
    s += b;
    std::snprintf(b, sizeof b, "<text x=\"%g\" y=\"%g\" text-anchor=\"end\">%.1f</text>\n", L - 5, Y(t) + 4, t * 1e12);
    s += b;
  }
  std::snprintf(b, sizeof b, "<text x=\"%g\" y=\"%g\" text-anchor=\"middle\">VDD (V)</text>\n", (L + W - R) / 2, H - 12);
  s += b;
  std::snprintf(b, sizeof b, "<text x=\"14\" y=\"%g\" transform=\"rotate(-90 14 %g)\" text-anchor=\"middle\">ps</text>\n",
                (T + H - B) / 2, (T + H - B) / 2);
  s += b;
  s += "<polyline fill=\"none\" stroke=\"steelblue\" stroke-width=\"1.5\" points=\"";
  for (const auto &[v, t] : line) {
    std::snprintf(b, sizeof b, "%.2f,%.2f ", X(v), Y(t));
    s += b;
  }
  s += "\"/>\n";
  for (const auto &[v, t] : samples) {
    std::snprintf(b, sizeof b, "<circle cx=\"%.2f\" cy=\"%.2f\" r=\"4\" fill=\"black\"/>\n", X(v), Y(t));
    s += b;
  }
  for (const auto &[v, t] : direct) {
    std::snprintf(b, sizeof b, "<rect x=\"%.2f\" y=\"%.2f\" width=\"8\" height=\"8\" fill=\"none\" stroke=\"firebrick\" stroke-width=\"1.5\"/>\n",
                  X(v) - 4, Y(t) - 4);
    s += b;
  }
  s += "<circle cx=\"" + std::to_string(W - 150) + "\" cy=\"50\" r=\"4\" fill=\"black\"/><text x=\"" +
       std::to_string(W - 140) + "\" y=\"54\">samples (kit corners)</text>\n";
  s += "<line x1=\"" + std::to_string(W - 155) + "\" y1=\"66\" x2=\"" + std::to_string(W - 145) +
       "\" y2=\"66\" stroke=\"steelblue\" stroke-width=\"1.5\"/><text x=\"" + std::to_string(W - 140) + "\" y=\"70\">fit</text>\n";
  s += "<rect x=\"" + std::to_string(W - 154) + "\" y=\"78\" width=\"8\" height=\"8\" fill=\"none\" stroke=\"firebrick\"/><text x=\"" +
       std::to_string(W - 140) + "\" y=\"86\">direct runs (unseen voltages)</text>\n";
  s += "</svg>\n";
  return s;
}

}  // namespace wulk::flow
