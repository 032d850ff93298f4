//! Levenberg-Marquardt least squares on nalgebra

use anyhow::{Result, bail, ensure};
use nalgebra::{DMatrix, DVector};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Options {
    /// Trial steps, accepted or not
    pub max_iterations: usize,
    /// Step size relative to the parameters
    pub step_tolerance: f64,
    /// Relative cost drop of an accepted step
    pub cost_tolerance: f64,
    pub initial_damping: f64,
    /// Damping divisor after a good step, multiplier after a bad one
    pub damping_factor: f64,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            max_iterations: 500,
            step_tolerance: 1e-12,
            cost_tolerance: 1e-15,
            initial_damping: 1e-3,
            damping_factor: 10.0,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub params: DVector<f64>,
    /// Half the sum of squared residuals
    pub cost: f64,
    pub iterations: usize,
    pub converged: bool,
}

const MAX_DAMPING: f64 = 1e16;
const MIN_DAMPING: f64 = 1e-15;

/// Central-difference Jacobian, error at the iteration limit
pub fn minimize<R>(residual: R, start: DVector<f64>, options: &Options) -> Result<Solution>
where
    R: Fn(&DVector<f64>) -> DVector<f64>,
{
    let jacobian = |params: &DVector<f64>| numerical_jacobian(&residual, params);
    minimize_with_jacobian(&residual, jacobian, start, options)
}

/// One Jacobian row per residual, one column per parameter
pub fn minimize_with_jacobian<R, J>(
    residual: R,
    jacobian: J,
    start: DVector<f64>,
    options: &Options,
) -> Result<Solution>
where
    R: Fn(&DVector<f64>) -> DVector<f64>,
    J: Fn(&DVector<f64>) -> DMatrix<f64>,
{
    let solution = solve(residual, jacobian, start, options)?;
    if !solution.converged {
        bail!(
            "Levenberg-Marquardt did not converge in {} iterations (cost {:e}, parameters {:?})",
            solution.iterations,
            solution.cost,
            solution.params.as_slice()
        );
    }
    Ok(solution)
}

/// Reaching the iteration limit only leaves `converged` false, but a non-finite
/// value is still an error.
pub fn solve<R, J>(
    residual: R,
    jacobian: J,
    start: DVector<f64>,
    options: &Options,
) -> Result<Solution>
where
    R: Fn(&DVector<f64>) -> DVector<f64>,
    J: Fn(&DVector<f64>) -> DMatrix<f64>,
{
    ensure!(!start.is_empty(), "no parameters to fit");
    ensure!(options.damping_factor > 1.0, "damping factor must exceed 1");
    let mut params = start;
    let mut residuals = evaluate(&residual, &params)?;
    ensure!(
        residuals.len() >= params.len(),
        "{} residuals cannot fix {} parameters",
        residuals.len(),
        params.len()
    );
    let mut cost = half_square(&residuals);
    let mut damping = options.initial_damping;
    let mut matrix = jacobian_at(&jacobian, &params, residuals.len())?;
    let mut converged = cost == 0.0;
    let mut iterations = 0;

    while !converged && iterations < options.max_iterations {
        iterations += 1;

        // Normal equations with Marquardt's diagonal scaling
        let normal = matrix.tr_mul(&matrix);
        let gradient = matrix.tr_mul(&residuals);
        if gradient.amax() == 0.0 {
            converged = true;
            break;
        }
        let mut damped = normal.clone();
        for i in 0..params.len() {
            damped[(i, i)] += damping * normal[(i, i)].max(f64::EPSILON);
        }
        let Some(step) = damped.cholesky().map(|factor| factor.solve(&(-&gradient))) else {
            damping = (damping * options.damping_factor).min(MAX_DAMPING);
            continue;
        };

        let trial = &params + &step;
        let trial_residuals = evaluate(&residual, &trial)?;
        let trial_cost = half_square(&trial_residuals);
        let small_step =
            step.norm() <= options.step_tolerance * (params.norm() + options.step_tolerance);

        if trial_cost < cost {
            let drop = (cost - trial_cost) / cost;
            params = trial;
            residuals = trial_residuals;
            cost = trial_cost;
            damping = (damping / options.damping_factor).max(MIN_DAMPING);
            if small_step || drop <= options.cost_tolerance || cost == 0.0 {
                converged = true;
            } else {
                matrix = jacobian_at(&jacobian, &params, residuals.len())?;
            }
        } else if small_step {
            // No step within rounding lowers the cost, so this is the minimum
            converged = true;
        } else if damping >= MAX_DAMPING {
            break;
        } else {
            damping = (damping * options.damping_factor).min(MAX_DAMPING);
        }
    }

    Ok(Solution {
        params,
        cost,
        iterations,
        converged,
    })
}

pub fn numerical_jacobian<R>(residual: &R, params: &DVector<f64>) -> DMatrix<f64>
where
    R: Fn(&DVector<f64>) -> DVector<f64>,
{
    let base = residual(params);
    let mut matrix = DMatrix::zeros(base.len(), params.len());
    for j in 0..params.len() {
        let h = f64::EPSILON.cbrt() * params[j].abs().max(1.0);
        let mut up = params.clone();
        let mut down = params.clone();
        up[j] += h;
        down[j] -= h;
        let column = (residual(&up) - residual(&down)) / (up[j] - down[j]);
        matrix.set_column(j, &column);
    }
    matrix
}

fn evaluate<R>(residual: &R, params: &DVector<f64>) -> Result<DVector<f64>>
where
    R: Fn(&DVector<f64>) -> DVector<f64>,
{
    let values = residual(params);
    if let Some(index) = values.iter().position(|value| !value.is_finite()) {
        bail!(
            "residual {index} is {} at parameters {:?}",
            values[index],
            params.as_slice()
        );
    }
    Ok(values)
}

fn jacobian_at<J>(jacobian: &J, params: &DVector<f64>, rows: usize) -> Result<DMatrix<f64>>
where
    J: Fn(&DVector<f64>) -> DMatrix<f64>,
{
    let matrix = jacobian(params);
    ensure!(
        matrix.nrows() == rows && matrix.ncols() == params.len(),
        "Jacobian is {}x{}, expected {rows}x{}",
        matrix.nrows(),
        matrix.ncols(),
        params.len()
    );
    ensure!(
        matrix.iter().all(|value| value.is_finite()),
        "Jacobian is not finite at parameters {:?}",
        params.as_slice()
    );
    Ok(matrix)
}

fn half_square(residuals: &DVector<f64>) -> f64 {
    0.5 * residuals.norm_squared()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn decay_data() -> (Vec<f64>, Vec<f64>) {
        let x: Vec<f64> = (0..20).map(|i| 0.25 * f64::from(i)).collect();
        let y = x.iter().map(|x| 3.5 * (-0.8 * x).exp() + 0.4).collect();
        (x, y)
    }

    fn decay_residual(x: &[f64], y: &[f64]) -> impl Fn(&DVector<f64>) -> DVector<f64> {
        let (x, y) = (x.to_vec(), y.to_vec());
        move |p: &DVector<f64>| {
            DVector::from_iterator(
                x.len(),
                x.iter()
                    .zip(&y)
                    .map(|(x, y)| p[0] * (p[1] * x).exp() + p[2] - y),
            )
        }
    }

    #[test]
    fn recovers_an_exponential() {
        let (x, y) = decay_data();
        let start = DVector::from_vec(vec![1.0, -0.1, 0.0]);
        let fit = minimize(decay_residual(&x, &y), start, &Options::default()).unwrap();
        assert!(fit.converged);
        assert!((fit.params[0] - 3.5).abs() < 1e-7, "{fit:?}");
        assert!((fit.params[1] + 0.8).abs() < 1e-7, "{fit:?}");
        assert!((fit.params[2] - 0.4).abs() < 1e-7, "{fit:?}");
        assert!(fit.cost < 1e-20);
    }

    #[test]
    fn analytic_jacobian_agrees() {
        let (x, y) = decay_data();
        let xs = x.clone();
        let jacobian = move |p: &DVector<f64>| {
            DMatrix::from_fn(xs.len(), 3, |i, j| match j {
                0 => (p[1] * xs[i]).exp(),
                1 => p[0] * xs[i] * (p[1] * xs[i]).exp(),
                _ => 1.0,
            })
        };
        let start = DVector::from_vec(vec![1.0, -0.1, 0.0]);
        let numeric = numerical_jacobian(&decay_residual(&x, &y), &start);
        assert!((numeric - jacobian(&start)).amax() < 1e-7);

        let fit =
            minimize_with_jacobian(decay_residual(&x, &y), jacobian, start, &Options::default())
                .unwrap();
        assert!((fit.params[1] + 0.8).abs() < 1e-7, "{fit:?}");
    }

    #[test]
    fn iteration_limit_is_an_error() {
        let (x, y) = decay_data();
        let start = DVector::from_vec(vec![1.0, -0.1, 0.0]);
        let options = Options {
            max_iterations: 2,
            ..Options::default()
        };
        let err = minimize(decay_residual(&x, &y), start, &options).unwrap_err();
        assert!(err.to_string().contains("did not converge"), "{err}");
    }

    #[test]
    fn non_finite_residual_is_an_error() {
        let residual = |p: &DVector<f64>| DVector::from_vec(vec![p[0].ln(), p[0] - 2.0]);
        let err =
            minimize(residual, DVector::from_vec(vec![-1.0]), &Options::default()).unwrap_err();
        assert!(err.to_string().contains("NaN"), "{err}");
    }
}
