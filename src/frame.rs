// Cell frame from the template and rule table

use crate::tech::{Rules, Template};

/// Every dimension of the generated cells, in nm, derived from the kit's template and rules.
#[derive(Clone, Debug)]
pub struct Frame {
    pub grid: i64,
    pub site: i64,
    pub height: i64,
    pub vss_y: i64,
    pub vdd_y: i64,
    pub rail_half: i64,
    pub half_pitch: i64,
    pub diffusion_end: i64,
    pub activ_extension: i64,
    pub margin: i64,
    pub break_extra: i64,
    pub nmos_bottom: i64,
    pub nmos_top_limit: i64,
    pub pmos_top: i64,
    pub pmos_bottom_limit: i64,
    pub tracks: Vec<i64>,
    /// horizontal Metal2 heights, spread over the band of the Metal1 tracks
    pub heights: Vec<i64>,
    pub vertical_pitch: i64,
    pub vertical_offset: i64,
    pub nwell: (i64, i64, i64),
    pub psd_band: (i64, i64),
    pub psd_pmos: (i64, i64),
    pub psd_overhang: i64,
    pub gate_length: i64,
    pub contact: i64,
    pub contact_space: i64,
    pub activ_contact: i64,
    pub poly_contact: i64,
    pub gate_contact_activ: i64,
    pub contact_gate: i64,
    pub poly_space: i64,
    pub poly_end: i64,
    pub poly_activ: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_end: i64,
    pub m1_area: i64,
    pub via: i64,
    pub via_space: i64,
    pub via_m1: i64,
    pub via_m1_end: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_area: i64,
    pub via_m2: i64,
    pub via_m2_end: i64,
    pub channels: [(i64, i64); 2],
    pub stub_half: i64,
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

fn down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

impl Frame {
    pub fn new(template: &Template, rules: &Rules, gate_length: i64) -> Result<Frame, String> {
        let rule = |name: &str| rules.value(name).map(nm);
        let grid = rule("grid")?;
        if grid <= 0 {
            return Err("rule table gives a grid of zero".into());
        }
        let area = |name: &str| rules.value(name).map(|value| (value * 1e6).round() as i64);

        let contact = rule("Cnt_a")?;
        let activ_contact = rule("Cnt_c")?;
        let gate_contact = rule("Cnt_f")?;
        let activ_space = rule("Act_b")?;
        let m1_width = rule("M1_a")?;
        let m1_space = rule("M1_b")?;
        let gate_length = gate_length.max(rule("Gat_a")?);

        // contacted gate pitch sets the half pitch between a gate and its contact
        let half_pitch = up((gate_length + 2 * gate_contact + contact + 1) / 2, grid);
        let diffusion_end = contact / 2 + activ_contact;
        let break_extra = up((activ_space + 2 * diffusion_end - 2 * half_pitch).max(0), grid);

        let psd_overhang = nm(template.psd.side_overhang_um);
        let contact_pad = contact / 2 + rule("M1_c1")?;
        let margin = up(
            (diffusion_end + activ_space / 2)
                .max(rule("pSD_c")? - psd_overhang + diffusion_end)
                .max(contact_pad + m1_space / 2),
            grid,
        );

        // rows between the pSD edges and the NWell edge
        let psd_band = (nm(template.psd.band_y_bottom_um), nm(template.psd.band_y_top_um));
        let psd_pmos = (nm(template.psd.pmos_y_bottom_um), nm(template.psd.pmos_y_top_um));
        let nwell = (
            nm(template.nwell.y_bottom_um),
            nm(template.nwell.y_top_um),
            nm(template.nwell.side_overhang_um),
        );
        let nmos_bottom = up(psd_band.1 + rule("pSD_j")?, grid);
        let nmos_top_limit = down((nwell.0 - rule("NW_d")?).min(psd_pmos.0 - rule("pSD_j")?), grid);
        let pmos_top = down(psd_pmos.1 - rule("pSD_i")?, grid);
        let pmos_bottom_limit = up((nwell.0 + rule("NW_c")?).max(psd_pmos.0 + rule("pSD_i")?), grid);

        // horizontal Metal1 tracks spread evenly between the rails
        let vss_y = nm(template.rails.vss_y_um);
        let vdd_y = nm(template.rails.vdd_y_um);
        let rail_half = nm(template.rails.width_um) / 2;
        let first = up(
            (nmos_bottom + activ_contact + contact / 2).max(vss_y + rail_half + m1_space + m1_width / 2),
            grid,
        );
        let last = down(
            (pmos_top - activ_contact - contact / 2).min(vdd_y - rail_half - m1_space - m1_width / 2),
            grid,
        );
        if last <= first {
            return Err("template and rules leave no room for Metal1 tracks".into());
        }
        let count = (last - first) / (m1_width + m1_space) + 1;
        let intervals = (count - 1).max(1);

        // steps next to the contact rows wide enough that a via pad on a contact clears a wire
        // on the next track; the inner steps share the rest evenly
        let wide = up(rule("V1_a")? / 2 + rule("V1_c")? + m1_space + m1_width / 2, grid);
        let tracks: Vec<i64> = if intervals > 2 && 2 * wide + (intervals - 2) * (m1_width + m1_space) <= last - first {
            let inner = last - first - 2 * wide;
            let steps = intervals - 2;
            let base = down(inner / steps, grid);
            let spare = (inner - base * steps) / grid;
            let mut tracks = vec![first, first + wide];
            for index in 0..steps {
                let extra = if index % 2 == 0 && index / 2 < spare { grid } else { 0 };
                tracks.push(tracks[tracks.len() - 1] + base + extra);
            }
            let shortfall = last - wide - tracks[tracks.len() - 1];
            *tracks.last_mut().unwrap() += shortfall;
            tracks.push(last);
            tracks
        } else {
            let pitch = down((last - first) / intervals, grid);
            (0..count).map(|index| first + index * pitch).collect()
        };

        // rail-side poly channels, one poly width beyond the diffusion rows by the poly to Activ space
        let poly_activ = rule("Gat_d")?;
        let channels = [
            (nmos_bottom - poly_activ - gate_length, nmos_bottom - poly_activ),
            (pmos_top + poly_activ, pmos_top + poly_activ + gate_length),
        ];

        // Metal2 heights at the least pitch of two wires with via pads, spread over the Metal1 band
        let m2_width = rule("Mn_a")?;
        let m2_space = rule("Mn_b")?;
        let m2_area = area("Mn_d")?;
        let via = rule("V1_a")?;
        let m2_pitch = up(2 * (m2_width / 2).max(via / 2 + rule("Mn_c")?) + m2_space, grid);
        let heights = spread(tracks[0], tracks[tracks.len() - 1], m2_pitch, grid);

        // Metal2 via pads stretched so that one height step between two vias meets the area rule
        let least_step = heights.windows(2).map(|pair| pair[1] - pair[0]).min().unwrap_or(0);
        let via_m2_end = up(((m2_area + m2_width - 1) / m2_width - least_step + 1) / 2, grid).max(via / 2 + rule("Vn_c1")?);

        // block router's Metal2 stub at a pin, from the area rule
        let stub_half = up((m2_area + m2_width - 1) / m2_width / 2, grid);

        Ok(Frame {
            grid,
            site: nm(template.row.site_width_um),
            height: nm(template.row.height_um),
            vss_y,
            vdd_y,
            rail_half,
            half_pitch,
            diffusion_end,
            activ_extension: rule("Act_c")?,
            margin,
            break_extra,
            nmos_bottom,
            nmos_top_limit,
            pmos_top,
            pmos_bottom_limit,
            tracks,
            heights,
            vertical_pitch: nm(template.tracks.vertical_pitch_um),
            vertical_offset: nm(template.tracks.vertical_offset_um),
            nwell,
            psd_band,
            psd_pmos,
            psd_overhang,
            gate_length,
            contact,
            contact_space: rule("Cnt_b")?,
            activ_contact,
            poly_contact: rule("Cnt_d")?,
            gate_contact_activ: rule("Cnt_e")?,
            contact_gate: gate_contact,
            poly_space: rule("Gat_b")?,
            poly_end: rule("Gat_c")?,
            poly_activ,
            m1_width,
            m1_space,
            m1_end: rule("M1_c1")?,
            m1_area: area("M1_d")?,
            via,
            via_space: rule("V1_b")?,
            via_m1: rule("V1_c")?,
            via_m1_end: rule("V1_c1")?,
            m2_width,
            m2_space,
            m2_area,
            via_m2: rule("Mn_c")?,
            via_m2_end,
            channels,
            stub_half,
        })
    }

    /// Half height of a via's Metal2 pad across a horizontal wire, and half length along it.
    pub fn via_m2_pad(&self) -> (i64, i64) {
        (self.via / 2 + self.via_m2, self.via_m2_end)
    }

    /// Most gate columns that fit in a number of sites.
    pub fn columns_for_sites(&self, sites: i64) -> usize {
        let room = sites * self.site - 2 * self.margin;
        if room < 0 {
            0
        } else {
            (room / (2 * self.half_pitch)) as usize
        }
    }
}

/// The frame of the committed row template and rule table at the kit's 130 nm gate length.
#[cfg(test)]
pub fn committed() -> Frame {
    let template = crate::tech::load_template(std::path::Path::new("tech/sg13g2_template.toml")).unwrap();
    let rules = crate::tech::load_rules(std::path::Path::new("tech/sg13g2_rules.toml")).unwrap();
    Frame::new(&template, &rules, 130).unwrap()
}

/// As many heights from `first` to `last` as keep at least `pitch` between neighbours, spread evenly on the grid.
pub fn spread(first: i64, last: i64, pitch: i64, grid: i64) -> Vec<i64> {
    if last <= first || pitch <= 0 {
        return vec![first];
    }
    let intervals = (last - first) / pitch;
    let base = down((last - first) / intervals, grid);
    let spare = (last - first - base * intervals) / grid;
    let mut heights = vec![first];
    for index in 0..intervals {
        let extra = if index < spare { grid } else { 0 };
        heights.push(heights[heights.len() - 1] + base + extra);
    }
    heights
}
